* offset_mc.sp  Comparator offset of mismatch samples redrawn in one run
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
set sample_count = 2
set first_seed = 1

* Every sample sets its own seed and then re-reads the circuit with mc_source,
* which draws the kit's mismatch anew for every device; reset would keep the
* draw. Sample k uses first_seed + k, so a run repeats its draws exactly.
set sample = 0
while $sample < $sample_count
  let draw = $first_seed + $sample
  set draw = "$&draw"
  setseed $draw
  mc_source

  * ends of the bracket, as in offset.sp
  set vlo = -0.3
  set vhi = 0.3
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

  * bisection, one clock edge a step
  if $dlo > 0
    echo "offset_mc sample $sample seed $draw below the bracket: D reads high at -300 mV"
  else
    if $dhi < 0
      echo "offset_mc sample $sample seed $draw above the bracket: D reads low at +300 mV"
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
      echo "offset_mc sample $sample seed $draw vos_mv = $vos"
    end
  end

  let next = $sample + 1
  set sample = "$&next"
end
echo "offset_mc done $sample_count"
.endc
