* no capacitor at all
.subckt empty a VSS
X0 a a VSS VSS sg13_lv_nmos w=1u l=1u
.ends empty
