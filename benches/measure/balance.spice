.control
set num_threads=1
save rf_in out_p out_n
ac lin 3 499e6 501e6
let imbalance_signed = db(v(out_p)) - db(v(out_n))
let imbalance = abs(imbalance_signed)
let phase_error = abs(180 - abs(180 / pi * (ph(v(out_p)) - ph(v(out_n)))))
let gain = db((v(out_p) - v(out_n)) / v(rf_in))
meas ac gain_500m_db find gain at=500e6

* A dead amplifier has two tiny outputs of nearly equal size, so the imbalance is only read above unity gain.
if gain_500m_db gt 0
  meas ac imbalance_db find imbalance at=500e6
  meas ac imbalance_signed_db find imbalance_signed at=500e6
  meas ac phase_error_deg find phase_error at=500e6

  * PHASE OVER THE BAND
  ac lin 82 50e6 860e6
  let band_phase_error = abs(180 - abs(180 / pi * (ph(v(out_p)) - ph(v(out_n)))))
  meas ac phase_band_max_deg max band_phase_error
else
  echo "balance: gain at 500 MHz is below unity, so the outputs are not compared"
end
rusage time
.endc
