.control
set num_threads=1
save vdd#branch vccd#branch
tran 0.5n 800n
meas tran i_vdd avg vdd#branch from=400n to=800n
meas tran i_vccd avg vccd#branch from=400n to=800n
let idd_ua = -(i_vdd + i_vccd) * 1e6
let vdd_ua = -i_vdd * 1e6
let vccd_ua = -i_vccd * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_vdd_ua = $&vdd_ua"
echo "idd_vccd_ua = $&vccd_ua"
rusage time
.endc
