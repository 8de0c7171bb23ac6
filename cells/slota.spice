* SLOTA channel top level
.include csa_core.spice
.include bias_tree.spice
.include cr_diff.spice
.include shaper_amp.spice
.include shaper_fb.spice
.include range_buf.spice
.include baseline_holder.spice
.include cal_inject.spice

.subckt slota IN OUT RANGE BLH CAL CAL_EN IREF VDD VSS
xbias IREF vbn4 vbn3 vbp5 vbp6 vbns vgfr vgf vgp v1r v1rs v1rf ibsh ibbh VDD VSS bias_tree
xcsa IN core core fol x v1r v1rs vgfr vgf vgp vbn4 vbn3 vbp5 vbp6 vbns VDD VSS csa_core
xdiff fol x sum rs rsb VDD VSS cr_diff
xamp sum v1rf amp OUT rs rsb ibsh VDD VSS shaper_amp
xfb sum amp rs rsb VDD VSS shaper_fb
xrange RANGE rs rsb VDD VSS range_buf
xblh OUT v1rf sum BLH rs rsb ibbh hold hold VDD VSS baseline_holder
xcal IN CAL CAL_EN VDD VSS cal_inject

* wire loads between the blocks, estimated, one a net
cwin IN VSS 20f
cwcore core VSS 15f
cwfol fol VSS 20f
cwx x VSS 20f
cwsum sum VSS 20f
cwamp amp VSS 20f
cwout OUT VSS 25f
cwv1r v1r VSS 15f
cwv1rf v1rf VSS 20f
cwvgf vgf VSS 20f
cwvgp vgp VSS 30f
cwrs rs VSS 25f
cwrsb rsb VSS 25f
cwhold hold VSS 5f
cwibbh ibbh VSS 10f
cwcal CAL VSS 20f
.ends slota
