.control
set num_threads=1
save rf_in out_p out_n vccd

* VCCD RIPPLE
alter vsrc acmag = 0
alter vccd acmag = 1
ac lin 151 25e6 100e6
let transfer = db((v(out_p) - v(out_n)) / v(vccd))

* SIGNAL PATH
alter vsrc acmag = 1
alter vccd acmag = 0
ac lin 3 499e6 501e6
let gain = db((v(out_p) - v(out_n)) / v(rf_in))
meas ac gain_500m_db find gain at=500e6

* A sleeping front end passes almost no ripple, so the ripple is only read above unity gain. The
* ripple sweep is reached as the previous plot, because an included file reads $ as a comment.
if gain_500m_db gt 0
  setplot previous
  meas ac ripple_db max transfer
  meas ac ripple_25m_db find transfer at=25e6
  meas ac ripple_100m_db find transfer at=100e6
else
  echo "supply: gain at 500 MHz is below unity, so no ripple is read"
end
rusage time
.endc
