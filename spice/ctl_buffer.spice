* control buffer
.subckt ctl_buffer IN OUT OUTB VDD VSS

* complement
XMN1 OUTB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum length, sub-ns edges into a few switch gates
XMP1 OUTB IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS width for balanced edges

* true output
XMN2 OUT OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as the first stage, 20 fF loads need no taper
XMP2 OUT OUTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS width for balanced edges

* estimated wire loads
CWOUTB OUTB VSS 1f
CWOUT OUT VSS 1f

.ends ctl_buffer
