* latch_floor.sp  Minimum cross-coupled latch resolving a start imbalance
* ==============================================================================
* `make latch-floor` adds the models, the temperature and the supply of each run.

VDD   vdd  0    {vdd}
VEN   en   0    pulse(0 {vdd} 100p 50p 50p 5n 10n)

.subckt latch op on en vdd
XP1   op on vdd vdd    sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XP2   on op vdd vdd    sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XN1   op on tail 0     sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XN2   on op tail 0     sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XT    tail en 0 0      sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
C1    op 0 5f
C2    on 0 5f
.ends latch

* Each imbalance and sign has its own latch, started with the tail off and both outputs
* near VDD. The rise latches start with op higher, so on falls and op, the decision,
* stays high. The fall latches are their mirror images.
XR1   or1   onr1   en vdd latch
XR3   or3   onr3   en vdd latch
XR10  or10  onr10  en vdd latch
XR30  or30  onr30  en vdd latch
XR100 or100 onr100 en vdd latch
XR300 or300 onr300 en vdd latch
XF1   of1   onf1   en vdd latch
XF3   of3   onf3   en vdd latch
XF10  of10  onf10  en vdd latch
XF30  of30  onf30  en vdd latch
XF100 of100 onf100 en vdd latch
XF300 of300 onf300 en vdd latch

* The start values are forced during the operating point only, without uic, so every
* other node starts from its own bias.
.ic v(or1)={vdd}   v(onr1)={vdd-1m}
.ic v(or3)={vdd}   v(onr3)={vdd-3m}
.ic v(or10)={vdd}  v(onr10)={vdd-10m}
.ic v(or30)={vdd}  v(onr30)={vdd-30m}
.ic v(or100)={vdd} v(onr100)={vdd-100m}
.ic v(or300)={vdd} v(onr300)={vdd-300m}
.ic v(onf1)={vdd}   v(of1)={vdd-1m}
.ic v(onf3)={vdd}   v(of3)={vdd-3m}
.ic v(onf10)={vdd}  v(of10)={vdd-10m}
.ic v(onf30)={vdd}  v(of30)={vdd-30m}
.ic v(onf100)={vdd} v(of100)={vdd-100m}
.ic v(onf300)={vdd} v(of300)={vdd-300m}

.control
set num_threads=1
tran 1p 5n

* Enable edge and the falling output of each latch
meas tran ten  when v(en)={vdd/2} rise=1
meas tran r1   when v(onr1)={vdd/2}   fall=1
meas tran r3   when v(onr3)={vdd/2}   fall=1
meas tran r10  when v(onr10)={vdd/2}  fall=1
meas tran r30  when v(onr30)={vdd/2}  fall=1
meas tran r100 when v(onr100)={vdd/2} fall=1
meas tran r300 when v(onr300)={vdd/2} fall=1
meas tran f1   when v(of1)={vdd/2}    fall=1
meas tran f3   when v(of3)={vdd/2}    fall=1
meas tran f10  when v(of10)={vdd/2}   fall=1
meas tran f30  when v(of30)={vdd/2}   fall=1
meas tran f100 when v(of100)={vdd/2}  fall=1
meas tran f300 when v(of300)={vdd/2}  fall=1

* Delays
let td_rise_1mv   = (r1   - ten)*1e9
let td_rise_3mv   = (r3   - ten)*1e9
let td_rise_10mv  = (r10  - ten)*1e9
let td_rise_30mv  = (r30  - ten)*1e9
let td_rise_100mv = (r100 - ten)*1e9
let td_rise_300mv = (r300 - ten)*1e9
let td_fall_1mv   = (f1   - ten)*1e9
let td_fall_3mv   = (f3   - ten)*1e9
let td_fall_10mv  = (f10  - ten)*1e9
let td_fall_30mv  = (f30  - ten)*1e9
let td_fall_100mv = (f100 - ten)*1e9
let td_fall_300mv = (f300 - ten)*1e9
echo "td_fall_1mv_ns = $&td_fall_1mv"
echo "td_rise_1mv_ns = $&td_rise_1mv"
echo "td_fall_3mv_ns = $&td_fall_3mv"
echo "td_rise_3mv_ns = $&td_rise_3mv"
echo "td_fall_10mv_ns = $&td_fall_10mv"
echo "td_rise_10mv_ns = $&td_rise_10mv"
echo "td_fall_30mv_ns = $&td_fall_30mv"
echo "td_rise_30mv_ns = $&td_rise_30mv"
echo "td_fall_100mv_ns = $&td_fall_100mv"
echo "td_rise_100mv_ns = $&td_rise_100mv"
echo "td_fall_300mv_ns = $&td_fall_300mv"
echo "td_rise_300mv_ns = $&td_rise_300mv"

* Kept outputs
* Each must stay above VDD/2, or its latch resolved the wrong way and the time read
* above belongs to a dip of the falling side. min(a, b) is (a + b - abs(a - b))/2.
let kept = v(or1)
foreach node or3 or10 or30 or100 or300 onf1 onf3 onf10 onf30 onf100 onf300
  let kept = (kept + v($node) - abs(kept - v($node)))/2
end
let kept_low = vecmin(kept)/v(vdd)[0]
echo "kept_low_frac = $&kept_low"
.endc
