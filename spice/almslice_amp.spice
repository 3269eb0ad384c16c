* amplifier with open loop points
.subckt almslice_amp VDD VSS INP INN OUTP OUTN IBIAS CLK CAL CALB CMP
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7
+ FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7
+ FLPB0 FLPB1 FLPB2 FLPB3 FLPB4 FLPB5 FLPB6 FLPB7
+ FBP FBN T1O T1I T2O T2I

* The core joins FBP to OUTP, FBN to OUTN, T1O to T1I and T2O to T2I. The ac
* testbench opens them instead to measure the three loop gains.

* bias and clock phases
xbias IBIAS vbn vbp vcmi vcn vcp vb2 vcmo vrb VDD VSS bias
xclock CLK CAL CALB vbp pi1 pi1b pi2 pi2b po1 po1b po2 po2b crst crstb
+ calv calp calpb VDD VSS chopper_clock

* input chopper and gain capacitors
xchin INP INN cinp cinn pi1 pi1b pi2 pi2b VDD VSS chopper
xcinp1 cinp vgp cap_cmim w=66.6u l=66.6u  $ 6.67 pF, three make 20 pF under the MIM size limit
xcinp2 cinp vgp cap_cmim w=66.6u l=66.6u
xcinp3 cinp vgp cap_cmim w=66.6u l=66.6u
xcinn1 cinn vgn cap_cmim w=66.6u l=66.6u
xcinn2 cinn vgn cap_cmim w=66.6u l=66.6u
xcinn3 cinn vgn cap_cmim w=66.6u l=66.6u

* feedback chopper and capacitors
* Crossed, because OUTP follows vgp without inversion.
xchfb FBP FBN cfbp cfbn pi1 pi1b pi2 pi2b VDD VSS chopper
xcfbp cfbp vgn cap_cmim w=11.41u l=11.41u  $ 0.197 pF with its perimeter term, 0.12 dB above 40 dB for the loop gain at 10 Hz
xcfbn cfbn vgp cap_cmim w=11.41u l=11.41u

* virtual ground bias
xrbp vgp vcmi vrb VSS pseudores
xrbn vgn vcmi vrb VSS pseudores

* calibration switches
* The vg short opens with CALV and the plates reconnect with CALP, a few
* microseconds apart. The input plates are tied to INN rather than left
* floating, so their charge is that of the input when the vg short opens.
xsvp vgp calv vcmi VSS sg13_hv_nmos w=0.3u l=0.45u    $ thick oxide, a thin gate held at a rail leaks into vg
xsvn vgn calv vcmi VSS sg13_hv_nmos w=0.3u l=0.45u    $ matched to xsvp
xsip1 cinp calp INN VSS sg13_lv_nmos w=0.8u l=0.3u    $ as the input chopper
xsip2 cinp calpb INN VDD sg13_lv_pmos w=0.8u l=0.3u
xsin1 cinn calp INN VSS sg13_lv_nmos w=0.8u l=0.3u
xsin2 cinn calpb INN VDD sg13_lv_pmos w=0.8u l=0.3u
xsfp1 cfbp calp vcmo VSS sg13_lv_nmos w=0.8u l=0.3u    $ as the feedback chopper
xsfp2 cfbp calpb vcmo VDD sg13_lv_pmos w=0.8u l=0.3u
xsfn1 cfbn calp vcmo VSS sg13_lv_nmos w=0.8u l=0.3u
xsfn2 cfbn calpb vcmo VDD sg13_lv_pmos w=0.8u l=0.3u

* first stage
xarray vgp vgn o1p o1n
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7
+ FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7
+ FLPB0 FLPB1 FLPB2 FLPB3 FLPB4 FLPB5 FLPB6 FLPB7
+ T1I vcp vcn VDD VSS slice_array
xcmfb1 o1p o1n vb2 T1O CAL vcmi vcn VDD VSS cmfb1

* Hold o1 while the output chopper is open. Its 250 to 600 ns of non-overlap
* would otherwise let the first-stage current swing the bare o1 nodes by
* hundreds of millivolts at every clock edge.
xco1p o1p VSS cap_cmim w=18.2u l=18.2u  $ 0.5 pF, 10 nA of imbalance moves it 6 mV in 300 ns
xco1n o1n VSS cap_cmim w=18.2u l=18.2u

* output chopper and second stage
xchout o1p o1n s2p s2n po1 po1b po2 po2b VDD VSS chopper
xstage2 s2p s2n OUTP OUTN CAL CALB crst crstb T2I VDD VSS stage2
xcmfb2 OUTP OUTN vcmo T2O vb2 VDD VSS cmfb2

* decision
xcmp OUTP OUTN CAL CALB CMP vbn VDD VSS cmp_readout

* estimated wire loads
cwvgp vgp VSS 20f
cwvgn vgn VSS 20f
cwo1p o1p VSS 10f
cwo1n o1n VSS 10f
cwcip cinp VSS 10f
cwcin cinn VSS 10f
cwfbp cfbp VSS 5f
cwfbn cfbn VSS 5f
.ends almslice_amp
