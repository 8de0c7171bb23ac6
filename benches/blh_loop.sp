SLOTA baseline holder loop gain, Tian's probe at the hold node
.include ../cells/slota.spice
.include supply.spice
.param cdet=1p range_slow=0 vprobe_ac=1 iprobe_ac=0

* The channel is copied here from cells/slota.spice, instances and wire loads alike, so that the
* hold capacitor's side HOLD can be split from the buffer's gate HOLDB. Any change to the top
* level must be made here too.
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
xcsa in core core fol x v1r v1rs vgfr vgf vgp vbn4 vbn3 vbp5 vbp6 vbns vdd 0 csa_core
xdiff fol x sum rs rsb vdd 0 cr_diff
xamp sum v1rf amp out rs rsb ibsh vdd 0 shaper_amp
xfb sum amp rs rsb vdd 0 shaper_fb
xrange range rs rsb vdd 0 range_buf
xblh out v1rf sum blh rs rsb ibbh hold holdb vdd 0 baseline_holder
xcal in cal cal_en vdd 0 cal_inject
cwin in 0 20f
cwcore core 0 15f
cwfol fol 0 20f
cwx x 0 20f
cwsum sum 0 20f
cwamp amp 0 20f
cwout out 0 25f
cwv1r v1r 0 15f
cwv1rf v1rf 0 20f
cwvgf vgf 0 20f
cwvgp vgp 0 30f
cwrs rs 0 25f
cwrsb rsb 0 25f
cwhold hold 0 5f
cwibbh ibbh 0 10f
cwcal cal 0 20f

* detector, mode pins and load
.nodeset v(in)={vdd-0.45} v(core)={vdd-0.42}
cdet in 0 {cdet}
ileak in 0 1n
vrange rangedrive 0 {range_slow*vdd}
rrange rangedrive range 1k
vblh blhdrive 0 {vdd}
rblh blhdrive blh 1k
vcal cal 0 0
vcalen cal_en 0 0
cout out 0 2p

* probe
vprobe hold holdb dc 0 ac {vprobe_ac}
iprobe 0 hold dc 0 ac {iprobe_ac}

* Tian: voltage injection, then current injection, combined as the return ratio
.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
let vinj_v = -v(hold)
let vinj_i = i(vprobe)
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 20 1 100meg
let iinj_v = -v(hold)
let iinj_i = i(vprobe)
let cross = ac1.vinj_v * iinj_i - ac1.vinj_i * iinj_v
let loop = (2 * cross - ac1.vinj_v + iinj_i) / (1 - 2 * cross + ac1.vinj_v - iinj_i)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
