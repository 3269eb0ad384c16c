* a capacitor with an unreadable value
.subckt garbled a VSS
C0 a VSS two
.ends garbled
