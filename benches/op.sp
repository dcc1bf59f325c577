op: operating point of the front end in the dark, normal mode
.include ../spice/didtia.spice
.include supply.inc
.include fixture.inc
.include normal.inc
.include range.inc

Ipd pd 0 DC 0
Xdut vdd vss inp outp outn code0 code1 code2 dac_on hold itest range didtia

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

* PROBE COPIES OF THE POST-AMPLIFIER
* The post-amplifier is drawn too, so its pair, tail and bleeds are read the same way, at the
* sizes of postamp.sch.
Epair_p_d pair_p_d 0 xdut.xpost.drain_p 0 1
Epair_p_g pair_p_g 0 xdut.d_sig 0 1
Epair_n_d pair_n_d 0 xdut.xpost.drain_n 0 1
Epair_n_g pair_n_g 0 xdut.d_ref 0 1
Etail tail 0 xdut.xpost.tail 0 1
Etail_g tail_g 0 xdut.ib_post 0 1
Xpair_p_copy pair_p_d pair_p_g tail vss sg13_lv_nmos w=84u l=0.13u ng=6 m=1 mm_ok=0
Xpair_n_copy pair_n_d pair_n_g tail vss sg13_lv_nmos w=84u l=0.13u ng=6 m=1 mm_ok=0
Xtail_copy tail tail_g vss vss sg13_lv_nmos w=1056u l=0.3u ng=132 m=1 mm_ok=0
Ebleed_g bleed_g 0 xdut.xpost.pbias 0 1
Ebleed_p_s bleed_p_s 0 xdut.xpost.bleed_p 0 1
Ebleed_n_s bleed_n_s 0 xdut.xpost.bleed_n 0 1
Ebleed_p_d bleed_p_d 0 outp 0 1
Ebleed_n_d bleed_n_d 0 outn 0 1
Xbleed_p_copy bleed_p_d bleed_g bleed_p_s vdd sg13_lv_pmos w=76u l=0.13u ng=38 m=1 mm_ok=0
Xbleed_n_copy bleed_n_d bleed_g bleed_n_s vdd sg13_lv_pmos w=76u l=0.13u ng=38 m=1 mm_ok=0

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
let pair_overdrive_v = @n.xpair_p_copy.nsg13_lv_nmos[vgs] - @n.xpair_p_copy.nsg13_lv_nmos[vth]
let tail_overdrive_v = @n.xtail_copy.nsg13_lv_nmos[vgs] - @n.xtail_copy.nsg13_lv_nmos[vth]
let m1_margin_v = @n.xm1_copy.nsg13_lv_nmos[vds] - @n.xm1_copy.nsg13_lv_nmos[vdss]
let mb_margin_v = @n.xmb_copy.nsg13_lv_nmos[vds] - @n.xmb_copy.nsg13_lv_nmos[vdss]
let pair_p_margin_v = @n.xpair_p_copy.nsg13_lv_nmos[vds] - @n.xpair_p_copy.nsg13_lv_nmos[vdss]
let pair_n_margin_v = @n.xpair_n_copy.nsg13_lv_nmos[vds] - @n.xpair_n_copy.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xtail_copy.nsg13_lv_nmos[vds] - @n.xtail_copy.nsg13_lv_nmos[vdss]
print m1_overdrive_v mb_overdrive_v pair_overdrive_v tail_overdrive_v
print m1_margin_v mb_margin_v pair_p_margin_v pair_n_margin_v tail_margin_v
let least = (m1_margin_v + mb_margin_v - abs(m1_margin_v - mb_margin_v)) / 2
let least = (least + pair_p_margin_v - abs(least - pair_p_margin_v)) / 2
let least = (least + pair_n_margin_v - abs(least - pair_n_margin_v)) / 2
let saturation_margin_v = (least + tail_margin_v - abs(least - tail_margin_v)) / 2
print saturation_margin_v

* BLEEDS
* PMOS vds and vdss are both negative.
let bleed_p_margin_v = abs(@n.xbleed_p_copy.nsg13_lv_pmos[vds]) - abs(@n.xbleed_p_copy.nsg13_lv_pmos[vdss])
let bleed_n_margin_v = abs(@n.xbleed_n_copy.nsg13_lv_pmos[vds]) - abs(@n.xbleed_n_copy.nsg13_lv_pmos[vdss])
let bleed_margin_v = (bleed_p_margin_v + bleed_n_margin_v - abs(bleed_p_margin_v - bleed_n_margin_v)) / 2
print bleed_p_margin_v bleed_n_margin_v bleed_margin_v
.endc
