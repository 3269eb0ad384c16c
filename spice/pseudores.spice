* pseudoresistors
.subckt pseudores A B VB VSS

* Two long NMOS in series with their gates on VB from the bias replica. Near
* zero bias they conduct the replica current scaled by W/L, so Rb follows the
* bias current and not the threshold. A thin-oxide gate at VB leaks little
* because VB sits only about 0.15 V above the channel.
XM1 A VB mid VSS sg13_lv_nmos w=0.15u l=4u  $ narrow and long, 5 pA forward current
XM2 mid VB B VSS sg13_lv_nmos w=0.15u l=4u  $ matched to XM1

* estimated wire loads
Cw1 mid 0 0.5f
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
