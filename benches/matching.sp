* matching.sp  Pelgrom constants of the lvt devices from pair Monte Carlo
* ==============================================================================
* `make matching` adds the models at tt_mm, where every instance draws its own
* mismatch when the deck is parsed. The pfet is mirrored about a grounded source,
* so that both devices see the same magnitudes.

.option seed=1223
.temp 27

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The first gate bias is near that of the comparator's input pair at tt, 1.2 V
VGN   gn  0  0.45
VDN   dn  0  0.6
VGP   gp  0  -0.45
VDP   dp  0  -0.6

* The kit's threshold mismatch coefficient of one device (V um), read back as a
* node voltage for comparison
VKITN kitn 0  {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
VKITP kitp 0  {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}

* ------------------------------------------------------------------------------
* Pairs
* ------------------------------------------------------------------------------

.subckt pairs dn gn dp gp nw=1 nl=1 pw=1 pl=1
XNA   dn gn 0 0  sky130_fd_pr__nfet_01v8_lvt W={nw} L={nl}
XNB   dn gn 0 0  sky130_fd_pr__nfet_01v8_lvt W={nw} L={nl}
XPA   dp gp 0 0  sky130_fd_pr__pfet_01v8_lvt W={pw} L={pl}
XPB   dp gp 0 0  sky130_fd_pr__pfet_01v8_lvt W={pw} L={pl}
.ends pairs

.subckt ten dn gn dp gp nw=1 nl=1 pw=1 pl=1
XP0   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP1   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP2   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP3   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP4   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP5   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP6   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP7   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP8   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
XP9   dn gn dp gp  pairs nw={nw} nl={nl} pw={pw} pl={pl}
.ends ten

.subckt hundred dn gn dp gp nw=1 nl=1 pw=1 pl=1
XT0   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT1   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT2   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT3   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT4   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT5   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT6   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT7   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT8   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
XT9   dn gn dp gp  ten nw={nw} nl={nl} pw={pw} pl={pl}
.ends hundred

* 200 pairs of each device in each set. The large set has the geometry of the
* comparator's latch nfet and input pfet, the small set 1/0.15 and 1/0.35. Parse
* time grows faster than the instance count, because every instance copies the
* kit's binned models, so more pairs cost much more than a second deck would.
XL0   dn gn dp gp  hundred nw=2 nl=1    pw=4.5 pl=0.35
XL1   dn gn dp gp  hundred nw=2 nl=1    pw=4.5 pl=0.35
XS0   dn gn dp gp  hundred nw=1 nl=0.15 pw=1   pl=0.35
XS1   dn gn dp gp  hundred nw=1 nl=0.15 pw=1   pl=0.35

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Pair differences at two gate biases
* ------------------------------------------------------------------------------

* Index k runs over the large set (0 to 199), then the small set (200 to 399).
* Each pair keeps dvt, the difference of the model's |VTH|, draw, the difference
* of the threshold shifts that the kit drew, and at each bias e, the log ratio of
* the drain currents, and g, the mean gm/ID of the pair.
let pairs = 200
let dvtn  = vector(2*pairs)
let dvtp  = vector(2*pairs)
let drawn = vector(2*pairs)
let drawp = vector(2*pairs)
let en1   = vector(2*pairs)
let ep1   = vector(2*pairs)
let gn1   = vector(2*pairs)
let gp1   = vector(2*pairs)
let en2   = vector(2*pairs)
let ep2   = vector(2*pairs)
let gn2   = vector(2*pairs)
let gp2   = vector(2*pairs)

* first bias
op
let kitn = v(kitn)
let kitp = v(kitp)
let k = 0
foreach set l s
  foreach h 0 1
    foreach t 0 1 2 3 4 5 6 7 8 9
      foreach p 0 1 2 3 4 5 6 7 8 9
        set pair = "x{$set}{$h}.xt{$t}.xp{$p}"
        let vna = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[vth]
        let vnb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[vth]
        let ina = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[id]
        let inb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
        let mna = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[gm]
        let mnb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[gm]
        let sna = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[delvto]
        let snb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[delvto]
        let vpa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[vth]
        let vpb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[vth]
        let ipa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[id]
        let ipb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
        let mpa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[gm]
        let mpb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[gm]
        let spa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[delvto]
        let spb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[delvto]
        let dvtn[k]  = abs(vna) - abs(vnb)
        let dvtp[k]  = abs(vpa) - abs(vpb)
        let drawn[k] = sna - snb
        let drawp[k] = spb - spa
        let en1[k]   = ln(ina/inb)
        let ep1[k]   = ln(ipa/ipb)
        let gn1[k]   = (abs(mna/ina) + abs(mnb/inb))/2
        let gp1[k]   = (abs(mpa/ipa) + abs(mpb/ipb))/2
        let k = k + 1
      end
    end
  end
end

* Second bias, read into the first plot so that every vector stays in one
alter VGN dc = 0.9
alter VGP dc = -0.9
op
setplot op1
let k = 0
foreach set l s
  foreach h 0 1
    foreach t 0 1 2 3 4 5 6 7 8 9
      foreach p 0 1 2 3 4 5 6 7 8 9
        set pair = "x{$set}{$h}.xt{$t}.xp{$p}"
        let ina = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[id]
        let inb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
        let mna = @m.{$pair}.xna.msky130_fd_pr__nfet_01v8_lvt[gm]
        let mnb = @m.{$pair}.xnb.msky130_fd_pr__nfet_01v8_lvt[gm]
        let ipa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[id]
        let ipb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
        let mpa = @m.{$pair}.xpa.msky130_fd_pr__pfet_01v8_lvt[gm]
        let mpb = @m.{$pair}.xpb.msky130_fd_pr__pfet_01v8_lvt[gm]
        let en2[k] = ln(ina/inb)
        let ep2[k] = ln(ipa/ipb)
        let gn2[k] = (abs(mna/ina) + abs(mnb/inb))/2
        let gp2[k] = (abs(mpa/ipa) + abs(mpb/ipb))/2
        let k = k + 1
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Threshold and current-factor terms
* ------------------------------------------------------------------------------

* A pair's log current ratio is e = dbeta/beta - (gm/ID) dVT. With dVT from the
* model's own VTH, dbeta/beta = e1 + g1 dVT at the first bias. From the currents
* alone, the two biases give dVT = (e2 - e1)/(g1 - g2), then dbeta/beta as before.
let dbn   = en1 + gn1*dvtn
let dbp   = ep1 + gp1*dvtp
let dvtn2 = (en2 - en1)/(gn1 - gn2)
let dvtp2 = (ep2 - ep1)/(gp1 - gp2)
let dbn2  = en1 + gn1*dvtn2
let dbp2  = ep1 + gp1*dvtp2

* ------------------------------------------------------------------------------
* Constants
* ------------------------------------------------------------------------------

* Sample sigma of a pair difference times sqrt(W L), in mV um and % um
let last   = pairs - 1
let first  = pairs
let end    = 2*pairs - 1
let spread = pairs/(pairs - 1)
let areanl = sqrt(2*1)
let areapl = sqrt(4.5*0.35)
let areans = sqrt(1*0.15)
let areaps = sqrt(1*0.35)

* large set
let x = dvtn[0,last]
let avt_nfet_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areanl*1e3
let x = dbn[0,last]
let abeta_nfet_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areanl*1e2
let x = dvtp[0,last]
let avt_pfet_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areapl*1e3
let x = dbp[0,last]
let abeta_pfet_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areapl*1e2

* Correlation of dVT and dbeta/beta, and the sigma of dVGS at equal current,
* -e1/g1, which the two terms must give together at the first bias
let x = dvtn[0,last]
let z = dbn[0,last]
let rho_nfet = mean((x - mean(x))*(z - mean(z)))/sqrt(mean((x - mean(x))^2)*mean((z - mean(z))^2))
let x = dvtp[0,last]
let z = dbp[0,last]
let rho_pfet = mean((x - mean(x))*(z - mean(z)))/sqrt(mean((x - mean(x))^2)*mean((z - mean(z))^2))
let x = -en1[0,last]/gn1[0,last]
let avgs_nfet_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areanl*1e3
let x = -ep1[0,last]/gp1[0,last]
let avgs_pfet_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areapl*1e3
let gm_id_nfet = mean(gn1[0,last])
let gm_id_pfet = mean(gp1[0,last])

* small set
let x = dvtn[first,end]
let avt_nfet_small_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areans*1e3
let x = dbn[first,end]
let abeta_nfet_small_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areans*1e2
let x = dvtp[first,end]
let avt_pfet_small_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areaps*1e3
let x = dbp[first,end]
let abeta_pfet_small_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areaps*1e2

* two biases, large set
let x = dvtn2[0,last]
let avt_nfet_two_bias_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areanl*1e3
let x = dbn2[0,last]
let abeta_nfet_two_bias_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areanl*1e2
let x = dvtp2[0,last]
let avt_pfet_two_bias_mv_um = sqrt(mean((x - mean(x))^2)*spread)*areapl*1e3
let x = dbp2[0,last]
let abeta_pfet_two_bias_pct_um = sqrt(mean((x - mean(x))^2)*spread)*areapl*1e2

* The kit's coefficient is that of one device, and a pair holds two independent
* draws, so the pair constant is sqrt(2) times larger.
let avt_nfet_kit_mv_um = sqrt(2)*kitn*1e3
let avt_pfet_kit_mv_um = sqrt(2)*kitp*1e3
let x = dvtn - drawn
let vth_draw_nfet_uv = sqrt(mean(x^2))*1e6
let x = dvtp - drawp
let vth_draw_pfet_uv = sqrt(mean(x^2))*1e6
let mean_dvt_nfet_mv = mean(dvtn[0,last])*1e3
let mean_dvt_pfet_mv = mean(dvtp[0,last])*1e3

echo "pairs = $&pairs"
echo "avt_nfet_mv_um = $&avt_nfet_mv_um"
echo "abeta_nfet_pct_um = $&abeta_nfet_pct_um"
echo "rho_nfet = $&rho_nfet"
echo "avt_pfet_mv_um = $&avt_pfet_mv_um"
echo "abeta_pfet_pct_um = $&abeta_pfet_pct_um"
echo "rho_pfet = $&rho_pfet"
echo "gm_id_nfet = $&gm_id_nfet"
echo "gm_id_pfet = $&gm_id_pfet"
echo "avgs_nfet_mv_um = $&avgs_nfet_mv_um"
echo "avgs_pfet_mv_um = $&avgs_pfet_mv_um"
echo "avt_nfet_small_mv_um = $&avt_nfet_small_mv_um"
echo "abeta_nfet_small_pct_um = $&abeta_nfet_small_pct_um"
echo "avt_pfet_small_mv_um = $&avt_pfet_small_mv_um"
echo "abeta_pfet_small_pct_um = $&abeta_pfet_small_pct_um"
echo "avt_nfet_two_bias_mv_um = $&avt_nfet_two_bias_mv_um"
echo "abeta_nfet_two_bias_pct_um = $&abeta_nfet_two_bias_pct_um"
echo "avt_pfet_two_bias_mv_um = $&avt_pfet_two_bias_mv_um"
echo "abeta_pfet_two_bias_pct_um = $&abeta_pfet_two_bias_pct_um"
echo "avt_nfet_kit_mv_um = $&avt_nfet_kit_mv_um"
echo "avt_pfet_kit_mv_um = $&avt_pfet_kit_mv_um"
echo "vth_draw_nfet_uv = $&vth_draw_nfet_uv"
echo "vth_draw_pfet_uv = $&vth_draw_pfet_uv"
echo "mean_dvt_nfet_mv = $&mean_dvt_nfet_mv"
echo "mean_dvt_pfet_mv = $&mean_dvt_pfet_mv"
.endc
