* On-resistance of one 0.8 um finger of sg13_lv_nmos and sg13_lv_pmos at tt 25 C, 50 mV across the channel
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* Bias both fingers fully on
VG g 0 1.2
VD d 0 0.05
VGP gp 0 0
VDP dp 0 1.15
VDD vdd 0 1.2
XN d g 0 0 sg13_lv_nmos w=0.8u l=0.13u
XP dp gp vdd vdd sg13_lv_pmos w=0.8u l=0.13u

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
op
let rn = 0.05 / abs(i(VD))
let rp = 0.05 / abs(i(VDP))
print rn rp
.endc
.end
