* slice of the calstats test
.subckt other A B
XMN1 a b 0 0 sg13_lv_nmos w=9u l=9u
.ends other
.subckt slice VIP VIN VOP VON EN ENB FLP FLPB VBP VCP VCN VDD VSS
XMN1 dn1 gp VSS VSS sg13_lv_nmos w=2u l=2u        $ input
XMN2 dn2 gn VSS VSS sg13_lv_nmos w=2u l=2u
XMP2 dp2 gn tail tail sg13_hv_pmos w=6u l=3u m=2
.ends slice
