* The deck defines sleep_case: 0 is asleep by en low, 1 is asleep by rst_n low with en high.
.control
set num_threads=1
save vdd#branch vccd#branch

* Steps of at most 2 ns between the clock edges, which the charge tolerance bounds.
* ASLEEP BY EN
alterparam sleep_case=0
reset
tran 0.5n 800n 0 2n
let i_vdd = 1
let i_vccd = 1
meas tran i_vdd avg vdd#branch from=400n to=800n
meas tran i_vccd avg vccd#branch from=400n to=800n
let en_vdd_ua = -i_vdd * 1e6
let en_vccd_ua = -i_vccd * 1e6
set en_vdd_value = "$&en_vdd_ua"
set en_vccd_value = "$&en_vccd_ua"

* The next reset clears the analysis time, so the first run prints its own here.
rusage time

* ASLEEP BY RESET
alterparam sleep_case=1
reset
tran 0.5n 800n 0 2n
let i_vdd = 1
let i_vccd = 1
meas tran i_vdd avg vdd#branch from=400n to=800n
meas tran i_vccd avg vccd#branch from=400n to=800n
let reset_vdd_ua = -i_vdd * 1e6
let reset_vccd_ua = -i_vccd * 1e6
let reset_ua = reset_vdd_ua + reset_vccd_ua

* Each run has its own plot, so the first run's figures come back through variables.
let en_vdd_ua = $en_vdd_value
let en_vccd_ua = $en_vccd_value
let en_ua = en_vdd_ua + en_vccd_ua

* A failed meas leaves its start value, which reads as a negative current.
if en_vdd_ua lt 0 or en_vccd_ua lt 0 or reset_vdd_ua lt 0 or reset_vccd_ua lt 0
  echo "sleep: a supply current was not measured or flows backwards"
else
  let idd_ua = en_ua
  if reset_ua gt en_ua
    let idd_ua = reset_ua
  end
  echo "idd_en_ua = $&en_ua"
  echo "idd_en_vdd_ua = $&en_vdd_ua"
  echo "idd_en_vccd_ua = $&en_vccd_ua"
  echo "idd_reset_ua = $&reset_ua"
  echo "idd_reset_vdd_ua = $&reset_vdd_ua"
  echo "idd_reset_vccd_ua = $&reset_vccd_ua"
  echo "idd_ua = $&idd_ua"
end
rusage time
.endc
