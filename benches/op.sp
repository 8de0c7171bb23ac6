SLOTA operating point and CSA window margins, after a settled transient
.include ../cells/slota.spice
.include fixture.spice
.include supply.spice
.param range_slow=0 q=0 tstart=100u
.option method=gear

* Margins follow the window budget: reset sink headroom (VGF above 0.1 V), CORE above node A
* plus M3's saturation voltage, CORE plus a 40 fC step (0.2 V) below node B less M5's, M4 (above
* its degeneration) and M6 in saturation, and 0.15 V across the follower's sink. The bias tree's
* branch currents follow.
* The transient shows that the operating point is the state the channel settles to.
* Device parameters are read by instance name, so this bench runs on the schematic core only
* (signoff sim op --schematic).
.control
set num_threads=1
tran 20n 50u 0 20n
meas tran core_settled find v(xdut.core) at=50u
op
let a_v = v(vdd) - v(in)
let vgf_v = v(xdut.vgf)
let core_v = v(xdut.core)
let v1r_v = v(xdut.v1r)
let reset_l_mv = (v(xdut.core) - v(in)) * 1000
let core_drift_mv = (v(xdut.core) - tran1.core_settled) * 1000
let margin_vgf_mv = (v(xdut.vgf) - 0.1) * 1000
let margin_core_low_mv = (v(xdut.core) - v(xdut.xcsa.a) - @m.xdut.xcsa.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let margin_core_top_mv = (v(xdut.xcsa.b) - @m.xdut.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat] - v(xdut.core) - 0.2) * 1000
let margin_m4_mv = (v(xdut.xcsa.a) - v(xdut.xcsa.s4) - @m.xdut.xcsa.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin_m6_mv = (v(vdd) - v(xdut.xcsa.b) - abs(@m.xdut.xcsa.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_follower_mv = (v(xdut.fol) - 0.15) * 1000
print a_v vgf_v core_v v1r_v reset_l_mv core_drift_mv
* shaper amplifier input offset
let sum_offset_mv = (v(xdut.sum) - v(xdut.v1rf)) * 1000
print sum_offset_mv
let i_m1_ua = @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_m4_ua = @m.xdut.xcsa.xm4.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_m6_ua = -@m.xdut.xcsa.xm6.msky130_fd_pr__pfet_01v8[id] * 1e6
let i_follower_ua = @m.xdut.xcsa.xmsf.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let b_headroom_mv = (v(vdd) - v(xdut.xcsa.b)) * 1000
print i_m1_ua i_m4_ua i_m6_ua i_follower_ua b_headroom_mv
* bias tree branches
let i_master_ua = @m.xdut.xbias.xmno1c.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_vbp5_ua = @m.xdut.xbias.xmno2c.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_vbp6_ua = @m.xdut.xbias.xmno3c.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_m1r_ua = @m.xdut.xbias.xmno4c.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_m4rep_ua = -@m.xdut.xbias.xmpo1c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_vbn3_ua = -@m.xdut.xbias.xmpo2c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_shaper_ua = -@m.xdut.xbias.xmpo3c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_ifref_ua = -@m.xdut.xbias.xmpo4c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_tailgf_ua = -@m.xdut.xbias.xmpo5c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_tailgp_ua = -@m.xdut.xbias.xmpo6c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let i_vbns_ua = -@m.xdut.xbias.xmpo7c.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
print i_master_ua i_vbp5_ua i_vbp6_ua i_m1r_ua i_m4rep_ua i_vbn3_ua i_shaper_ua i_ifref_ua i_tailgf_ua i_tailgp_ua i_vbns_ua
print margin_vgf_mv margin_core_low_mv margin_core_top_mv margin_m4_mv margin_m6_mv margin_follower_mv
.endc
.end
