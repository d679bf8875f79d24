mult4q operating point, headroom and gain at tt 27 C
* ngspice expands PDK_ROOT from the environment
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../fvf.spice
.include ../mult4q.spice
.temp 27

vdd vdd 0 5
vref vref 0 2.5

* bias diode on its own supply, so that i(vdd) is the fvf current alone
vbias bias_supply 0 5
xbias vbp vbp bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2
ibias vbp 0 25u

* differential inputs about vref
vac ac_diff 0 0
vdc dc_diff 0 0
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5

* quad drains held where the current amplifier's pfet diodes will sit
v1 i1 0 3.7
v2 i2 0 3.7
v3 i3 0 3.7
v4 i4 0 3.7

xmult vacp vacn vdcp vdcn vbp i1 i2 i3 i4 vdd 0 mult4q

.control
set num_threads=1

op
let quad_idle_ua = -1e6 * (i(v1) + i(v2) + i(v3) + i(v4))
let fvf_idle_ua = -1e6 * i(vdd)
echo "quad_idle_ua = $&quad_idle_ua"
echo "fvf_idle_ua = $&fvf_idle_ua"
echo "s1_v = $&xmult.s1"
echo "x1_v = $&xmult.xf1.x"
echo "vbp_v = $&vbp"

* mixed derivative from four points, each input stepped by 20 mV either way
dc vac -0.02 0.02 0.04 vdc -0.02 0.02 0.04
let iout = i(v2) + i(v4) - i(v1) - i(v3)
let gain_ua_per_v2 = 1e6 * (iout[3] - iout[2] - iout[1] + iout[0]) / (4 * 0.02 * 0.02)
echo "gain_ua_per_v2 = $&gain_ua_per_v2"

* corners of the range, vac at its 0.5 V differential peak
save all
save @m.xmult.xf1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xmult.xf1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xmult.xf2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xmult.xf2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xmult.xf3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xmult.xf3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xmult.xf4.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xmult.xf4.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xmult.xf1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xmult.xf1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xmult.xf2.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xmult.xf2.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xmult.xf3.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xmult.xf3.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xmult.xf4.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xmult.xf4.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xmult.xq1.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xmult.xq1.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xmult.xq2.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xmult.xq2.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xmult.xq3.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xmult.xq3.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xmult.xq4.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xmult.xq4.msky130_fd_pr__nfet_g5v0d10v5[vth]
dc vac -0.5 0.5 1 vdc -0.55 0.55 1.1
let m1 = vector(4)
let m3 = vector(4)
let ov = vector(4)
let m1[0] = vecmin(@m.xmult.xf1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmult.xf1.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m1[1] = vecmin(@m.xmult.xf2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmult.xf2.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m1[2] = vecmin(@m.xmult.xf3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmult.xf3.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m1[3] = vecmin(@m.xmult.xf4.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xmult.xf4.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m3[0] = vecmin(@m.xmult.xf1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmult.xf1.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m3[1] = vecmin(@m.xmult.xf2.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmult.xf2.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m3[2] = vecmin(@m.xmult.xf3.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmult.xf3.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m3[3] = vecmin(@m.xmult.xf4.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xmult.xf4.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let ov[0] = vecmin(@m.xmult.xq1.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xmult.xq1.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov[1] = vecmin(@m.xmult.xq2.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xmult.xq2.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov[2] = vecmin(@m.xmult.xq3.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xmult.xq3.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov[3] = vecmin(@m.xmult.xq4.msky130_fd_pr__nfet_g5v0d10v5[vgs] - @m.xmult.xq4.msky130_fd_pr__nfet_g5v0d10v5[vth])
let m1_margin_least_v = vecmin(m1)
let m3_margin_least_v = vecmin(m3)
let quad_overdrive_least_v = vecmin(ov)
echo "m1_margin_least_v = $&m1_margin_least_v"
echo "m3_margin_least_v = $&m3_margin_least_v"
echo "quad_overdrive_least_v = $&quad_overdrive_least_v"
.endc
.end
