* linear stand-in for the amplifier of the model bench, with known parameters
* The test puts it where the netlist goes, so its subcircuits come first and
* replace the amplifier, the controller and the kit's devices. The slices
* follow the deck's parameter alone.
*
* Known values: slice k has Gm (i(o1p) - i(o1n) over vgp - vgn) of
* (21 + k) * 0.1 uS and an offset of the list below; vg carries 20 pF a
* node, o1 27.145 pF a node and 2 * 1e10 Ohm between its nodes, stage 2 an
* offset of 5 mV at its input and the readout 25 fF an input. cap_cmim is
* 1 fF/um2, and a MOS device's drain current is 1e-4 * (w / l) * VGS.

.subckt almslice_core vdd vss inp inn outp outn ibias clk
+ en0 en1 en2 en3 en4 en5 en6 en7 flp0 flp1 flp2 flp3 flp4 flp5 flp6 flp7 cal cmp
xamp vdd vss outp outn en0 en1 en2 en3 en4 en5 en6 en7 fixture_amp
* Load every other pin, because ngspice crashed on an .ic with nodes that
* no device touches.
RINP inp vss 1meg
RINN inn vss 1meg
RIB ibias vss 1meg
RCLK clk vss 1meg
RCAL cal vss 1meg
RCMP cmp vss 1meg
RF0 flp0 vss 1meg
RF1 flp1 vss 1meg
RF2 flp2 vss 1meg
RF3 flp3 vss 1meg
RF4 flp4 vss 1meg
RF5 flp5 vss 1meg
RF6 flp6 vss 1meg
RF7 flp7 vss 1meg
.ends almslice_core

.subckt fixture_amp vdd vss outp outn en0 en1 en2 en3 en4 en5 en6 en7
* virtual grounds
VREF vref 0 0.2
RGP vgp vref 1g
RGN vgn vref 1g
CGP vgp 0 20p
CGN vgn 0 20p

* slices: half the Gm from o1n into o1p, each with its offset, on while
* the deck enables it alone or with all (alone = k or 8)
GS0 o1n o1p vgp vgn {((alone == 0) || (alone == 8)) ? 0.5 * 2.1u : 0}
IS0 o1n o1p {((alone == 0) || (alone == 8)) ? 0.5 * 2.1u * 1.0m : 0}
GS1 o1n o1p vgp vgn {((alone == 1) || (alone == 8)) ? 0.5 * 2.2u : 0}
IS1 o1n o1p {((alone == 1) || (alone == 8)) ? 0.5 * 2.2u * -2.0m : 0}
GS2 o1n o1p vgp vgn {((alone == 2) || (alone == 8)) ? 0.5 * 2.3u : 0}
IS2 o1n o1p {((alone == 2) || (alone == 8)) ? 0.5 * 2.3u * 0.5m : 0}
GS3 o1n o1p vgp vgn {((alone == 3) || (alone == 8)) ? 0.5 * 2.4u : 0}
IS3 o1n o1p {((alone == 3) || (alone == 8)) ? 0.5 * 2.4u * -0.25m : 0}
GS4 o1n o1p vgp vgn {((alone == 4) || (alone == 8)) ? 0.5 * 2.5u : 0}
IS4 o1n o1p {((alone == 4) || (alone == 8)) ? 0.5 * 2.5u * 3.0m : 0}
GS5 o1n o1p vgp vgn {((alone == 5) || (alone == 8)) ? 0.5 * 2.6u : 0}
IS5 o1n o1p {((alone == 5) || (alone == 8)) ? 0.5 * 2.6u * -1.5m : 0}
GS6 o1n o1p vgp vgn {((alone == 6) || (alone == 8)) ? 0.5 * 2.7u : 0}
IS6 o1n o1p {((alone == 6) || (alone == 8)) ? 0.5 * 2.7u * 0.125m : 0}
GS7 o1n o1p vgp vgn {((alone == 7) || (alone == 8)) ? 0.5 * 2.8u : 0}
IS7 o1n o1p {((alone == 7) || (alone == 8)) ? 0.5 * 2.8u * -0.75m : 0}

* o1 load
VOCM ocm 0 0.4
RO1P o1p ocm 1e10
RO1N o1n ocm 1e10
CO1P o1p 0 27.145p
CO1N o1n 0 27.145p

* output chopper crossed, as at the operating point, and stage 2
ES2P s2p 0 o1n 0 1
ES2N s2n 0 o1p 0 1
VS2 s2x s2n 5m
VOUT ocmo 0 0.6
EOP outpi ocmo s2p s2x 250
EON outni ocmo s2x s2p 250
ROP outpi outp 1k
RON outni outn 1k

VBN vbn 0 0.35
.ends fixture_amp

.subckt almslice_logic cmp mode rst_n clk done cal flp7 flp6 flp5 flp4 flp3 flp2 flp1 flp0
+ en7 en6 en5 en4 en3 en2 en1 en0
RCMP cmp 0 1meg
RMODE mode 0 1meg
RRST rst_n 0 1meg
RCLK clk 0 1meg
RD done 0 1k
RC cal 0 1k
RF7 flp7 0 1k
RF6 flp6 0 1k
RF5 flp5 0 1k
RF4 flp4 0 1k
RF3 flp3 0 1k
RF2 flp2 0 1k
RF1 flp1 0 1k
RF0 flp0 0 1k
RE7 en7 0 1k
RE6 en6 0 1k
RE5 en5 0 1k
RE4 en4 0 1k
RE3 en3 0 1k
RE2 en2 0 1k
RE1 en1 0 1k
RE0 en0 0 1k
.ends almslice_logic

.subckt ctl_buffer IN OUT OUTB VDD VSS
R1 IN OUT 1k
R2 OUTB VSS 1k
.ends ctl_buffer

.subckt cmp_readout INP INN EN ENB OUT VBN VDD VSS
C1 INP 0 25f
C2 INN 0 25f
R1 OUT 0 1k
.ends cmp_readout

.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1e-3 * w * l}
.ends cap_cmim

.subckt sg13_lv_nmos d g s b w=1u l=1u
G1 d s g s {1e-4 * w / l}
.ends sg13_lv_nmos
