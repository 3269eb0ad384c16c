* pseudoresistors
.subckt pseudores A B VB VSS

* Ten long thick-oxide NMOS in series with their gates on VB from the bias
* replica. Near zero bias they conduct the replica current scaled by W/L, so Rb
* follows the bias current and not the threshold. Thin-oxide devices conduct
* about 0.5 nA each at zero gate voltage at ff_hot, which no replica can
* correct, and their gates would leak into the virtual grounds.
XM1 A VB m1 VSS sg13_hv_nmos w=0.3u l=4u   $ minimum thick-oxide width, long, ten make about 6 GOhm
XM2 m1 VB m2 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM3 m2 VB m3 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM4 m3 VB m4 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM5 m4 VB m5 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM6 m5 VB m6 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM7 m6 VB m7 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM8 m7 VB m8 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM9 m8 VB m9 VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1
XM10 m9 VB B VSS sg13_hv_nmos w=0.3u l=4u  $ matched to XM1

* estimated wire loads
Cw1 m5 VSS 0.5f
.ends pseudores

.subckt pseudores_sense A B

* Two diode-connected PMOS in anti-series, each well tied to its own outer
* terminal, so that the I-V curve is odd and a differential swing of any
* size leaves the midpoint in place.
XM1 mid mid A A sg13_lv_pmos w=0.15u l=4u  $ long and narrow, above 5 GOhm at ff_hot
XM2 mid mid B B sg13_lv_pmos w=0.15u l=4u  $ matched to XM1

* estimated wire loads
Cw1 mid 0 0.5f
.ends pseudores_sense
