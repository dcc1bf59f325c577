op: operating point of the front end in the dark, normal mode
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest didtia

* PROBE COPIES OF M1 AND MB
* The core's devices are renumbered once it is drawn, so M1 and MB are read from copies whose
* terminals follow the real ones through VCVS and load nothing. The copies are nominal
* (mm_ok=0), so under mismatch they leave out the real devices' own draw (about 1.6 mV of VT in MB).
Em1_d m1_d 0 xdut.d_sig 0 1
Em1_g m1_g 0 xdut.xcore.xsig_g 0 1
Em1_s m1_s 0 inp 0 1
Xm1_copy m1_d m1_g m1_s vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1 mm_ok=0
Emb_d mb_d 0 xdut.xcore.xsig_a 0 1
Emb_g mb_g 0 xdut.xcore.xsig_b 0 1
Xmb_copy mb_d mb_g vss vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1 mm_ok=0

.control
op

* SIGNAL HALF
let vx_v = v(inp)
let va_v = v(xdut.xcore.xsig_a)
let vg_v = v(xdut.xcore.xsig_g)
let vg_headroom_v = v(vdd) - vg_v
let va_headroom_v = va_v - @n.xmb_copy.nsg13_lv_nmos[vdss]
let m1_ids = @n.xm1_copy.nsg13_lv_nmos[ids]
let m1_gm = @n.xm1_copy.nsg13_lv_nmos[gm]
let m1_gmb = @n.xm1_copy.nsg13_lv_nmos[gmb]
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
let m1_overdrive_v = @n.xm1_copy.nsg13_lv_nmos[vgs] - @n.xm1_copy.nsg13_lv_nmos[vth]
let mb_overdrive_v = @n.xmb_copy.nsg13_lv_nmos[vgs] - @n.xmb_copy.nsg13_lv_nmos[vth]
let pair_overdrive_v = @n.xdut.xpost.xm1.nsg13_lv_nmos[vgs] - @n.xdut.xpost.xm1.nsg13_lv_nmos[vth]
let tail_overdrive_v = @n.xdut.xpost.xmt.nsg13_lv_nmos[vgs] - @n.xdut.xpost.xmt.nsg13_lv_nmos[vth]
let m1_margin_v = @n.xm1_copy.nsg13_lv_nmos[vds] - @n.xm1_copy.nsg13_lv_nmos[vdss]
let mb_margin_v = @n.xmb_copy.nsg13_lv_nmos[vds] - @n.xmb_copy.nsg13_lv_nmos[vdss]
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
