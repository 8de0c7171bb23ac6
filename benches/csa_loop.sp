SLOTA CSA loop gain, Tian's probe between CORE and the feedback network
.include ../cells/slota.spice
.include supply.spice
.param cdet=1p range_slow=0 vprobe_ac=1 iprobe_ac=0

* channel wired as in the top level, with CORE split from the feedback side CFB
xbias iref vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh vdd 0 bias_tree
xcsa in core cfb fol x v1r v1rs vgfr vgf vgp vbn4 vbn3 vbp5 vbp6 vbns vdd 0 csa_core
xdiff fol x sum rs rsb vdd 0 cr_diff
xamp sum v1rf amp out rs rsb ibsh vdd 0 shaper_amp
xfb sum amp rs rsb vdd 0 shaper_fb
xrange range rs rsb vdd 0 range_buf
cwin in 0 20f
cwcore core 0 15f
cwfol fol 0 20f
cwx x 0 20f

* test-charge injector at IN, disabled, as in the fixture
xcal in cal cal_en vdd 0 cal_inject
vcal cal 0 0
vcalen cal_en 0 0

* detector, RANGE and load
.nodeset v(in)={vdd-0.45} v(core)={vdd-0.42}
cdet in 0 {cdet}
ileak in 0 1n
vrange rangedrive 0 {range_slow*vdd}
rrange rangedrive range 1k
cout out 0 2p

* probe
vprobe core cfb dc 0 ac {vprobe_ac}
iprobe 0 core dc 0 ac {iprobe_ac}

* Tian: voltage injection, then current injection, combined as the return ratio
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 10g
let vinj_v = -v(core)
let vinj_i = i(vprobe)
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 20 10 10g
let iinj_v = -v(core)
let iinj_i = i(vprobe)
let cross = ac1.vinj_v * iinj_i - ac1.vinj_i * iinj_v
let loop = (2 * cross - ac1.vinj_v + iinj_i) / (1 - 2 * cross + ac1.vinj_v - iinj_i)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
