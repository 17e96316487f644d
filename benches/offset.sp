* offset.sp  Comparator input offset by bisection
* ==============================================================================

VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vdd/2}
VIN   vint vcm  dc 0
VCK   ck   0    pulse(0 {vdd} 1n 50p 50p 8n 20n)
XDUT  ck vint vcm d vdd vss kd1s_comp
CD    d    vss  20f

.control
set num_threads=1

* Each step converts one DC input on one clock edge and halves the bracket, so 16
* steps resolve 9 uV. vos_mv is the VINT - VCM above which D reads high. ngspice
* makes a new plot for every tran, so the bracket is kept in shell variables.
set vlo = -0.3
set vhi = 0.3

* ends of the bracket
alter vin dc = $vlo
tran 10p 9n
let dlo = v(d)[length(v(d)) - 1] - v(vdd)[0]/2
set dlo = "$&dlo"
destroy all
alter vin dc = $vhi
tran 10p 9n
let dhi = v(d)[length(v(d)) - 1] - v(vdd)[0]/2
set dhi = "$&dhi"
destroy all

* bisection, or a figure that fails when the offset lies outside the bracket
set vos = 0
if $dlo > 0
  echo "offset: D reads high at VINT - VCM = -300 mV, so the offset lies below the bracket"
  set vos = -300
else
  if $dhi < 0
    echo "offset: D reads low at VINT - VCM = +300 mV, so the offset lies above the bracket"
    set vos = 300
  else
    set count = 0
    while $count < 16
      let vmid = ($vlo + $vhi)/2
      set vmid = "$&vmid"
      alter vin dc = $vmid
      tran 10p 9n
      let dmid = v(d)[length(v(d)) - 1] - v(vdd)[0]/2
      if dmid > 0
        set vhi = "$vmid"
      else
        set vlo = "$vmid"
      end
      destroy all
      let next = $count + 1
      set count = "$&next"
    end
    let vos = ($vlo + $vhi)/2*1000
    set vos = "$&vos"
  end
end
echo "vos_mv = $vos"
.endc
