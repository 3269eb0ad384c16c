* stand-alone slice devices
* The devices copy the sizes of the slice subcircuit, each on sources that
* the op testbench sets to one slice's node voltages, so that headroom and
* switch resistance can be read where the drawn array allows no device probe.
.subckt slice_fixture

* node voltages of one slice
vgp gp 0 0
vgn gn 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdp1 dp1 0 0
vdp2 dp2 0 0
vtail tail 0 0
vh1 h1 0 0
vh2 h2 0 0
vcn cn 0 0
vtg tg 0 0
vcp cp 0 0
vdd dd 0 0
vflp flp 0 0
vflpb flpb 0 0

* inverter halves, cascodes and tail
XMN1 dn1 gp 0 0 sg13_lv_nmos w=2u l=1u
XMN2 dn2 gn 0 0 sg13_lv_nmos w=2u l=1u
XMP1 dp1 gp tail tail sg13_hv_pmos w=6u l=4u
XMP2 dp2 gn tail tail sg13_hv_pmos w=6u l=4u
XMC1 h1 cn dn1 0 sg13_lv_nmos w=1u l=1u
XMC2 h2 cn dn2 0 sg13_lv_nmos w=1u l=1u
XMC3 h1 cp dp1 dd sg13_lv_pmos w=4u l=1u
XMC4 h2 cp dp2 dd sg13_lv_pmos w=4u l=1u
XMT tail tg dd dd sg13_lv_pmos w=2u l=2u ng=4

* input flip switches, drain and source at the gate node they feed
XSI1 gp flpb gp 0 sg13_hv_nmos w=1u l=0.45u
XSI2 gn flpb gn 0 sg13_hv_nmos w=1u l=0.45u
XSI3 gn flp gn 0 sg13_hv_nmos w=1u l=0.45u
XSI4 gp flp gp 0 sg13_hv_nmos w=1u l=0.45u
.ends slice_fixture
