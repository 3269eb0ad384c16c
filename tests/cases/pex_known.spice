* three wiring capacitors with a known sum
.subckt known a b c VSS
X0 a b VSS VSS sg13_lv_nmos w=1u l=1u
C0 a b 2f
C1 a VSS 1e-15
C2 b c 0.5p
.ends known
