slice devices: gate-source levels at the slice currents
.option gmin=1e-15

VSUP vdd 0 {vdd}

* lv NMOS diodes at 50 nA
In0 0 dn0 50n
XN0 dn0 dn0 0 0 sg13_lv_nmos w=4u l=2u
In1 0 dn1 50n
XN1 dn1 dn1 0 0 sg13_lv_nmos w=2u l=2u
In2 0 dn2 50n
XN2 dn2 dn2 0 0 sg13_lv_nmos w=8u l=1u
In3 0 dn3 50n
XN3 dn3 dn3 0 0 sg13_lv_nmos w=4u l=1u
In4 0 dn4 50n
XN4 dn4 dn4 0 0 sg13_lv_nmos w=6u l=1u
In5 0 dn5 50n
XN5 dn5 dn5 0 0 sg13_lv_nmos w=5u l=1.2u
In6 0 dn6 50n
XN6 dn6 dn6 0 0 sg13_lv_nmos w=2u l=4u
In7 0 dn7 50n
XN7 dn7 dn7 0 0 sg13_lv_nmos w=3u l=1.5u
In8 0 dn8 50n
XN8 dn8 dn8 0 0 sg13_lv_nmos w=4u l=1.5u
In9 0 dn9 50n
XN9 dn9 dn9 0 0 sg13_lv_nmos w=8u l=0.5u
In10 0 dn10 50n
XN10 dn10 dn10 0 0 sg13_lv_nmos w=4u l=0.5u
In11 0 dn11 50n
XN11 dn11 dn11 0 0 sg13_lv_nmos w=2u l=1u
In12 0 dn12 50n
XN12 dn12 dn12 0 0 sg13_lv_nmos w=1u l=0.5u
In13 0 dn13 50n
XN13 dn13 dn13 0 0 sg13_lv_nmos w=0.5u l=1u
In14 0 dn14 50n
XN14 dn14 dn14 0 0 sg13_lv_nmos w=0.3u l=1u
In15 0 dn15 50n
XN15 dn15 dn15 0 0 sg13_lv_nmos w=1u l=1u
In16 0 dn16 50n
XN16 dn16 dn16 0 0 sg13_lv_nmos w=1u l=2u
* hv PMOS diodes at 50 nA, bulk on source
Ip0 dp0 0 50n
XP0 dp0 dp0 vdd vdd sg13_hv_pmos w=20u l=2u
Ip1 dp1 0 50n
XP1 dp1 dp1 vdd vdd sg13_hv_pmos w=10u l=2u
Ip2 dp2 0 50n
XP2 dp2 dp2 vdd vdd sg13_hv_pmos w=10u l=3u
Ip3 dp3 0 50n
XP3 dp3 dp3 vdd vdd sg13_hv_pmos w=5u l=4u
Ip4 dp4 0 50n
XP4 dp4 dp4 vdd vdd sg13_hv_pmos w=20u l=1u
Ip5 dp5 0 50n
XP5 dp5 dp5 vdd vdd sg13_hv_pmos w=40u l=1u
Ip6 dp6 0 50n
XP6 dp6 dp6 vdd vdd sg13_hv_pmos w=13u l=1.5u
Ip7 dp7 0 50n
XP7 dp7 dp7 vdd vdd sg13_hv_pmos w=4u l=5u
Ip8 dp8 0 50n
XP8 dp8 dp8 vdd vdd sg13_hv_pmos w=2.5u l=8u
Ip9 dp9 0 50n
XP9 dp9 dp9 vdd vdd sg13_hv_pmos w=40u l=0.5u
Ip10 dp10 0 50n
XP10 dp10 dp10 vdd vdd sg13_hv_pmos w=20u l=1.5u
Ip11 dp11 0 50n
XP11 dp11 dp11 vdd vdd sg13_hv_pmos w=10u l=1u
Ip12 dp12 0 50n
XP12 dp12 dp12 vdd vdd sg13_hv_pmos w=30u l=1u
Ip13 dp13 0 50n
XP13 dp13 dp13 vdd vdd sg13_hv_pmos w=6u l=4u
Ip14 dp14 0 50n
XP14 dp14 dp14 vdd vdd sg13_hv_pmos w=3u l=8u
* lv NMOS diodes at 100 nA
Is0 0 ds0 100n
XS0 ds0 ds0 0 0 sg13_lv_nmos w=0.15u l=4u
Is1 0 ds1 100n
XS1 ds1 ds1 0 0 sg13_lv_nmos w=0.15u l=2u
Is2 0 ds2 100n
XS2 ds2 ds2 0 0 sg13_lv_nmos w=0.15u l=1u
Is3 0 ds3 100n
XS3 ds3 ds3 0 0 sg13_lv_nmos w=0.3u l=2u
Is4 0 ds4 100n
XS4 ds4 ds4 0 0 sg13_lv_nmos w=0.3u l=1u
Is5 0 ds5 100n
XS5 ds5 ds5 0 0 sg13_lv_nmos w=0.15u l=8u
Is6 0 ds6 100n
XS6 ds6 ds6 0 0 sg13_lv_nmos w=0.15u l=0.5u
Is7 0 ds7 100n
XS7 ds7 ds7 0 0 sg13_lv_nmos w=0.3u l=4u
Is8 0 ds8 100n
XS8 ds8 ds8 0 0 sg13_lv_nmos w=0.15u l=6u
Is9 0 ds9 100n
XS9 ds9 ds9 0 0 sg13_lv_nmos w=0.15u l=3u
* lv PMOS diodes at 50 nA
Ic0 dc0 0 50n
XC0 dc0 dc0 vdd vdd sg13_lv_pmos w=4u l=1u
Ic1 dc1 0 50n
XC1 dc1 dc1 vdd vdd sg13_lv_pmos w=2u l=1u
Ic2 dc2 0 50n
XC2 dc2 dc2 vdd vdd sg13_lv_pmos w=1u l=1u
Ic3 dc3 0 50n
XC3 dc3 dc3 vdd vdd sg13_lv_pmos w=4u l=0.5u
Ic4 dc4 0 50n
XC4 dc4 dc4 vdd vdd sg13_lv_pmos w=1u l=2u
Ic5 dc5 0 50n
XC5 dc5 dc5 vdd vdd sg13_lv_pmos w=2u l=2u
* hv NMOS switches, gate at the supply
Vw0 wa0 0 0.2
Vx0 wb0 wa0 1m
XW0 wb0 vdd wa0 0 sg13_hv_nmos w=0.3u l=0.45u
Vw1 wa1 0 0.2
Vx1 wb1 wa1 1m
XW1 wb1 vdd wa1 0 sg13_hv_nmos w=1u l=0.45u
Vw2 wa2 0 0.2
Vx2 wb2 wa2 1m
XW2 wb2 vdd wa2 0 sg13_hv_nmos w=2u l=0.45u
Vw3 wa3 0 0.2
Vx3 wb3 wa3 1m
XW3 wb3 vdd wa3 0 sg13_hv_nmos w=4u l=0.45u
Vw4 wa4 0 0.2
Vx4 wb4 wa4 1m
XW4 wb4 vdd wa4 0 sg13_hv_nmos w=2u l=0.6u
Vw5 wa5 0 0.2
Vx5 wb5 wa5 1m
XW5 wb5 vdd wa5 0 sg13_hv_nmos w=4u l=1u

.control
set num_threads=1
op
let vgs_n_4u_2u = v(dn0)
let vgs_n_2u_2u = v(dn1)
let vgs_n_8u_1u = v(dn2)
let vgs_n_4u_1u = v(dn3)
let vgs_n_6u_1u = v(dn4)
let vgs_n_5u_1p2u = v(dn5)
let vgs_n_2u_4u = v(dn6)
let vgs_n_3u_1p5u = v(dn7)
let vgs_n_4u_1p5u = v(dn8)
let vgs_n_8u_0p5u = v(dn9)
let vgs_n_4u_0p5u = v(dn10)
let vgs_n_2u_1u = v(dn11)
let vgs_n_1u_0p5u = v(dn12)
let vgs_n_0p5u_1u = v(dn13)
let vgs_n_0p3u_1u = v(dn14)
let vgs_n_1u_1u = v(dn15)
let vgs_n_1u_2u = v(dn16)
let vsg_php_20u_2u = {vdd}-v(dp0)
let vsg_php_10u_2u = {vdd}-v(dp1)
let vsg_php_10u_3u = {vdd}-v(dp2)
let vsg_php_5u_4u = {vdd}-v(dp3)
let vsg_php_20u_1u = {vdd}-v(dp4)
let vsg_php_40u_1u = {vdd}-v(dp5)
let vsg_php_13u_1p5u = {vdd}-v(dp6)
let vsg_php_4u_5u = {vdd}-v(dp7)
let vsg_php_2p5u_8u = {vdd}-v(dp8)
let vsg_php_40u_0p5u = {vdd}-v(dp9)
let vsg_php_20u_1p5u = {vdd}-v(dp10)
let vsg_php_10u_1u = {vdd}-v(dp11)
let vsg_php_30u_1u = {vdd}-v(dp12)
let vsg_php_6u_4u = {vdd}-v(dp13)
let vsg_php_3u_8u = {vdd}-v(dp14)
let vgs_s2_0p15u_4u = v(ds0)
let vgs_s2_0p15u_2u = v(ds1)
let vgs_s2_0p15u_1u = v(ds2)
let vgs_s2_0p3u_2u = v(ds3)
let vgs_s2_0p3u_1u = v(ds4)
let vgs_s2_0p15u_8u = v(ds5)
let vgs_s2_0p15u_0p5u = v(ds6)
let vgs_s2_0p3u_4u = v(ds7)
let vgs_s2_0p15u_6u = v(ds8)
let vgs_s2_0p15u_3u = v(ds9)
let vsg_plv_4u_1u = {vdd}-v(dc0)
let vsg_plv_2u_1u = {vdd}-v(dc1)
let vsg_plv_1u_1u = {vdd}-v(dc2)
let vsg_plv_4u_0p5u = {vdd}-v(dc3)
let vsg_plv_1u_2u = {vdd}-v(dc4)
let vsg_plv_2u_2u = {vdd}-v(dc5)
let ron_kohm_0p3u_0p45u = 1m/abs(i(Vx0))/1000
let ron_kohm_1u_0p45u = 1m/abs(i(Vx1))/1000
let ron_kohm_2u_0p45u = 1m/abs(i(Vx2))/1000
let ron_kohm_4u_0p45u = 1m/abs(i(Vx3))/1000
let ron_kohm_2u_0p6u = 1m/abs(i(Vx4))/1000
let ron_kohm_4u_1u = 1m/abs(i(Vx5))/1000
print vgs_n_4u_2u vgs_n_2u_2u vgs_n_8u_1u vgs_n_4u_1u vgs_n_6u_1u vgs_n_5u_1p2u vgs_n_2u_4u vgs_n_3u_1p5u vgs_n_4u_1p5u vgs_n_8u_0p5u vgs_n_4u_0p5u vgs_n_2u_1u vgs_n_1u_0p5u vgs_n_0p5u_1u vgs_n_0p3u_1u vgs_n_1u_1u vgs_n_1u_2u vsg_php_20u_2u vsg_php_10u_2u vsg_php_10u_3u vsg_php_5u_4u vsg_php_20u_1u vsg_php_40u_1u vsg_php_13u_1p5u vsg_php_4u_5u vsg_php_2p5u_8u vsg_php_40u_0p5u vsg_php_20u_1p5u vsg_php_10u_1u vsg_php_30u_1u vsg_php_6u_4u vsg_php_3u_8u vgs_s2_0p15u_4u vgs_s2_0p15u_2u vgs_s2_0p15u_1u vgs_s2_0p3u_2u vgs_s2_0p3u_1u vgs_s2_0p15u_8u vgs_s2_0p15u_0p5u vgs_s2_0p3u_4u vgs_s2_0p15u_6u vgs_s2_0p15u_3u vsg_plv_4u_1u vsg_plv_2u_1u vsg_plv_1u_1u vsg_plv_4u_0p5u vsg_plv_1u_2u vsg_plv_2u_2u
print ron_kohm_0p3u_0p45u ron_kohm_1u_0p45u ron_kohm_2u_0p45u ron_kohm_4u_0p45u ron_kohm_2u_0p6u ron_kohm_4u_1u
.endc
.end
