ANSCA bias generator start-up after a slow and a fast supply ramp

* two copies, each on its own supply: a 10 us ramp and a 100 ns ramp, every node from zero
.param slow=10u fast=100n
vdds vdds 0 pwl(0 0 {slow} {vdd})
vddf vddf 0 pwl(0 0 {fast} {vdd})
vcms vcms_s 0 pwl(0 0 {slow} 1.5)
rcms vcms_s vcms 10
ccms vcms 0 100p
vcmf vcmf_s 0 pwl(0 0 {fast} 1.5)
rcmf vcmf_s vcmf 10
ccmf vcmf 0 100p

* ota held in reset, clocks low
rrsts rsts vdds 1k
rrstbs rstbs 0 1k
rck1s ck1s 0 1k
rck1bs ck1bs vdds 1k
rck2s ck2s 0 1k
rck2bs ck2bs vdds 1k
rrstf rstf vddf 1k
rrstbf rstbf 0 1k
rck1f ck1f 0 1k
rck1bf ck1bf vddf 1k
rck2f ck2f 0 1k
rck2bf ck2bf vddf 1k

xbias_s ibsrcs vdds 0 bias
vmeas_s ibsrcs ibiass 0
xota_s inps inns outps outns vcms ck1s ck1bs ck2s ck2bs rsts rstbs ibiass vdds 0 ota
xbias_f ibsrcf vddf 0 bias
vmeas_f ibsrcf ibiasf 0
xota_f inpf innf outpf outnf vcmf ck1f ck1bf ck2f ck2bf rstf rstbf ibiasf vddf 0 ota

.control
set num_threads=1
tran 5n 40u uic

* time from vdd passing its 3.0 v minimum (the ramp's end where vdd is 3.0 v)
* to the last time the bias current is outside 10 % of its final value
let cross_slow = 10e-6*min(1, 3.0/vdds[length(time)-1])
let cross_fast = 100e-9*min(1, 3.0/vddf[length(time)-1])
meas tran final_slow avg i(vmeas_s) from=38u to=40u
meas tran final_fast avg i(vmeas_f) from=38u to=40u
let error_slow = abs(i(vmeas_s)/(abs(final_slow) + 1e-12) - 1)
let error_fast = abs(i(vmeas_f)/(abs(final_fast) + 1e-12) - 1)
meas tran last_slow when error_slow=0.1 cross=last
meas tran last_fast when error_fast=0.1 cross=last
let start_slow_us = 1e6*(last_slow - cross_slow)
let start_fast_us = 1e6*(last_fast - cross_fast)
let ibias_ua = 1e6*final_slow
let supply_ua = -1e6*i(vdds)[length(time)-1]
print ibias_ua supply_ua start_slow_us start_fast_us

* a dead core keeps the current near zero, so the run length stands as the figure.
* A core that settles before vdd reaches 3.0 v counts as zero.
if (final_slow < 5e-6) | (final_fast < 5e-6)
  echo "bias current stays below 5 uA: no start-up"
  let start_us = 30
else
  let start_us = max(start_slow_us, start_fast_us)
  if start_us < 0
    let start_us = 0
  end
end
print start_us
.endc
.end
