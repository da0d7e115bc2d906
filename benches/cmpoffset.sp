sub-ADC comparator thresholds from a slow input ramp

* both comparators of the sub-ADC on one ladder, each with its own input ramp
xup inpu innu thp thn clk gt1 lt1 vdd 0 comparator
xdown inpd innd thn thp clk gt2 lt2 vdd 0 comparator
xladder refp refn thp thn 0 ladder
cgt1 gt1 0 10f
clt1 lt1 0 10f
cgt2 gt2 0 10f
clt2 lt2 0 10f

vsupply vdd 0 {vdd}
vrefp refpsource 0 2.03
rrefp refpsource refp 10
crefp refp 0 100p
vrefn refnsource 0 0.97
rrefn refnsource refn 10
crefn refn 0 100p

* one strobe through two inverters, 6 ns of evaluation
vstrobe strobe 0 pwl(0 0 6n 0 6.5n {vdd} 12n {vdd} 12.5n 0)
xpstrobe strobeb strobe vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xnstrobe strobeb strobe 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpclk clk strobeb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 m=1
xnclk clk strobeb 0 0 sg13_hv_nmos w=4u l=0.45u ng=2 m=1

* differential inputs at 1.5 V common mode, set by the search below
vinpu sourcepu 0 1.6325
vinnu sourcenu 0 1.3675
vinpd sourcepd 0 1.3675
vinnd sourcend 0 1.6325
rsourcepu sourcepu inpu 50
rsourcenu sourcenu innu 50
rsourcepd sourcepd inpd 50
rsourcend sourcend innd 50

.control
set num_threads=1
save gt1 gt2 thp thn vdd

* bisection on each comparator's differential input, one strobe a step, from
* +-64 mV around the nominal threshold down to 0.25 mV
let upper = 0.265
let lower = -0.265
let step = 0.064
let count = 0
let nominal = 0
while count < 9
  let vpu = 1.5 + upper/2
  let vnu = 1.5 - upper/2
  let vpd = 1.5 + lower/2
  let vnd = 1.5 - lower/2
  alter vinpu dc = $&vpu
  alter vinnu dc = $&vnu
  alter vinpd dc = $&vpd
  alter vinnd dc = $&vnd
  tran 0.2n 12n
  let half = v(vdd)[0]/2
  let vth = v(thp) - v(thn)
  meas tran above_upper find v(gt1) at=11.5n
  meas tran above_lower find v(gt2) at=11.5n
  meas tran nominal find vth at=5n
  let const.nominal = nominal
  let const.upper = const.upper - const.step*(2*(above_upper gt half) - 1)
  let const.lower = const.lower - const.step*(2*(above_lower gt half) - 1)
  let const.step = const.step/2
  let const.count = const.count + 1
  destroy all
  setplot const
end

* offsets of each comparator from its nominal threshold, referred to the differential input
let offset_upper_mv = 1000*(upper - nominal)
let offset_lower_mv = 1000*(lower + nominal)
print offset_upper_mv offset_lower_mv
.endc
.end
