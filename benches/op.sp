op: operating point of the front end in the dark, normal mode
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest didtia

.control
op

* SIGNAL HALF
let vx_v = v(inp)
let va_v = v(xdut.xcore.xsig.a)
let vg_v = v(xdut.xcore.xsig.g)
let vg_headroom_v = v(vdd) - vg_v
let va_headroom_v = va_v - @n.xdut.xcore.xsig.xmb.nsg13_lv_nmos[vdss]
let m1_ids = @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[ids]
let m1_gm = @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[gm]
let m1_gmb = @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[gmb]
let x_dc = vx_v * (m1_gm + m1_gmb) / m1_ids
print vx_v va_v vg_v vg_headroom_v va_headroom_v x_dc

* DRAINS AND OUTPUTS
let dsig_v = v(xdut.d_sig)
let dref_v = v(xdut.d_ref)
let drain_min_v = (dsig_v + dref_v - abs(dsig_v - dref_v)) / 2
let output_cm_v = (v(outp) + v(outn)) / 2
let output_headroom_v = v(vdd) - output_cm_v
print dsig_v dref_v drain_min_v output_cm_v output_headroom_v

* SATURATION MARGINS
let m1_overdrive_v = @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[vgs] - @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[vth]
let mb_overdrive_v = @n.xdut.xcore.xsig.xmb.nsg13_lv_nmos[vgs] - @n.xdut.xcore.xsig.xmb.nsg13_lv_nmos[vth]
let pair_overdrive_v = @n.xdut.xpost.xm1.nsg13_lv_nmos[vgs] - @n.xdut.xpost.xm1.nsg13_lv_nmos[vth]
let tail_overdrive_v = @n.xdut.xpost.xmt.nsg13_lv_nmos[vgs] - @n.xdut.xpost.xmt.nsg13_lv_nmos[vth]
let m1_margin_v = @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsig.xm1.nsg13_lv_nmos[vdss]
let mb_margin_v = @n.xdut.xcore.xsig.xmb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xsig.xmb.nsg13_lv_nmos[vdss]
let pair_p_margin_v = @n.xdut.xpost.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm1.nsg13_lv_nmos[vdss]
let pair_n_margin_v = @n.xdut.xpost.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpost.xm2.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xdut.xpost.xmt.nsg13_lv_nmos[vds] - @n.xdut.xpost.xmt.nsg13_lv_nmos[vdss]
print m1_overdrive_v mb_overdrive_v pair_overdrive_v tail_overdrive_v
print m1_margin_v mb_margin_v pair_p_margin_v pair_n_margin_v tail_margin_v
let least = (m1_margin_v + mb_margin_v - abs(m1_margin_v - mb_margin_v)) / 2
let least = (least + pair_p_margin_v - abs(least - pair_p_margin_v)) / 2
let least = (least + pair_n_margin_v - abs(least - pair_n_margin_v)) / 2
let saturation_margin_v = (least + tail_margin_v - abs(least - tail_margin_v)) / 2
print saturation_margin_v
.endc
