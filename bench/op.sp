almslice op: headroom of the slices and stage 2
.include $ROOT/spice/slice_array.spice
.include $ROOT/spice/almslice_amp.spice
.include $ROOT/bench/lib/slice_fixture.inc
.option method=gear reltol=1e-3 gmin=1e-14

* The operating point at ss_cold needs more Newton and source steps than the
* defaults allow. Start from gmin stepping, as ac does, because plain Newton
* iterations from zero found no operating point at ss_cold on the extracted
* array with its gate tracks re-routed.
.option itl1=1000 itl6=200 noopiter

.param wide=1

* supply, bias and static control
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
IBIAS ibias 0 100n
VCLK clk 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}
VEN0 en0 0 {vdd}
VEN1 en1 0 {vdd}
VEN2 en2 0 {wide * vdd}
VEN3 en3 0 {wide * vdd}
VEN4 en4 0 {wide * vdd}
VEN5 en5 0 {wide * vdd}
VEN6 en6 0 {wide * vdd}
VEN7 en7 0 {wide * vdd}
BENB0 enb0 0 V={vdd} - v(en0)
BENB1 enb1 0 V={vdd} - v(en1)
BENB2 enb2 0 V={vdd} - v(en2)
BENB3 enb3 0 V={vdd} - v(en3)
BENB4 enb4 0 V={vdd} - v(en4)
BENB5 enb5 0 V={vdd} - v(en5)
BENB6 enb6 0 V={vdd} - v(en6)
BENB7 enb7 0 V={vdd} - v(en7)
VFLP flp 0 0
VFLPB flpb 0 {vdd}

* inputs at mid-supply through 1 kOhm a side
VINP sinp 0 {vdd/2}
VINN sinn 0 {vdd/2}
RINP sinp inp 1k
RINN sinn inn 1k

* amplifier with its loops closed
xamp vdd 0 inp inn outp outn ibias clk cal calb cmp
+ en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7
+ flp flp flp flp flp flp flp flp flpb flpb flpb flpb flpb flpb flpb flpb
+ outp outn t1 t1 t2 t2 almslice_amp
CLP outp 0 4.5p
CLN outn 0 4.5p

* pseudoresistor at the VCMI level, 1 mV and 0.3 V across it
IBR ibr 0 100n
xbr ibr vbnr vbpr vcmir vcnr vcpr vb2r vcmor vrbr vdd 0 bias
ERB rbx 0 vcmir 0 1
VRB rba rbx 1m
xrb rba vcmir vrbr 0 pseudores
VRL rla rbx 0.3
xrl rla vcmir vrbr 0 pseudores

* stand-alone copies of each slice's devices
xf0 slice_fixture
xf1 slice_fixture
xf2 slice_fixture
xf3 slice_fixture
xf4 slice_fixture
xf5 slice_fixture
xf6 slice_fixture
xf7 slice_fixture

.control
set num_threads=1
op

* Name each slice from the array down, so that the probes follow the nets of
* an extracted array, where signoff renames xarray.xs0.dn1 to xarray.xs0_dn1.
set slice_path = ( xarray.xs0. xarray.xs1. xarray.xs2. xarray.xs3. xarray.xs4. xarray.xs5. xarray.xs6. xarray.xs7. )
set slice_node = ( gp gn dn1 dn2 dp1 dp2 tail h1 h2 cn tg )

* copy the node voltages of the enabled slices to their fixtures
set enabled = ( )
foreach k 0 1 2 3 4 5 6 7
  let on = v(en{$k}) gt (0.5 * v(vsup))
  if on
    set enabled = ( $enabled $k )
    let index = {$k} + 1
    set s = $slice_path[$&index]
    foreach n $slice_node
      let level = v(xamp.{$s}{$n})
      alter v.xf{$k}.v{$n} dc = $&level
    end
    let level = v(xamp.vcp)
    alter v.xf{$k}.vcp dc = $&level
    let level = v(vdd)
    alter v.xf{$k}.vdd dc = $&level
    let level = v(flp)
    alter v.xf{$k}.vflp dc = $&level
    let level = v(flpb)
    alter v.xf{$k}.vflpb dc = $&level
  end
end

* Solve again with the fixtures biased. They hang on ideal sources, so the
* amplifier's own solution is the one read above.
let o1_first = v(xamp.o1p)
set o1_first = $&o1_first
op
let o1_moved_uv = 1e6 * abs(v(xamp.o1p) - $o1_first)
if o1_moved_uv gt 1
  echo "error: the second operating point moved o1p by $&o1_moved_uv uV"
end

* devices of one slice
set slice_device = ( xmn1 xmn2 xmp1 xmp2 xmc1 xmc2 xmc3 xmc4 xmt )
set slice_model = ( lv_nmos lv_nmos hv_pmos hv_pmos lv_nmos lv_nmos lv_pmos lv_pmos lv_pmos )
set slice_group = ( slice_in_n slice_in_n slice_in_p slice_in_p slice_casc_n slice_casc_n slice_casc_p slice_casc_p slice_tail )

* list the fixtures of the enabled slices
set path = ( )
set model = ( )
set group = ( )
foreach k $enabled
  foreach i 1 2 3 4 5 6 7 8 9
    set path = ( $path xf{$k}.$slice_device[$i] )
    set model = ( $model $slice_model[$i] )
    set group = ( $group $slice_group[$i] )
  end
end

* add stage 2
set path = ( $path xamp.xstage2.xn1 xamp.xstage2.xn2 xamp.xstage2.xp1 xamp.xstage2.xp2 )
set model = ( $model lv_nmos lv_nmos lv_pmos lv_pmos )
set group = ( $group stage2_n stage2_n stage2_p stage2_p )

* clear the minima
let vds_margin_min_mv = 1e9
foreach g slice_in_n slice_in_p slice_casc_n slice_casc_p slice_tail stage2_n stage2_p
  let {$g}_mv = 1e9
end

* Take VDSsat from the model's own vdss. PSP reports vds and vdss as VSD and
* VSDsat for a PMOS. In weak inversion vdss settles near 4.8 UT, so these
* margins are stricter than the 3 UT per device of the headroom budget.
echo "device  vds  vdsat  margin (mV)"
let index = 0
foreach p $path
  let index = index + 1
  set m = $model[$&index]
  set g = $group[$&index]
  let vds_mv = 1000 * @n.{$p}.nsg13_{$m}[vds]
  let vdsat_mv = 1000 * @n.{$p}.nsg13_{$m}[vdss]
  let margin_mv = vds_mv - vdsat_mv
  echo "$p  $&vds_mv  $&vdsat_mv  $&margin_mv"

  * keep the group and overall minima
  let low = {$g}_mv
  if margin_mv lt low
    let {$g}_mv = margin_mv
  end
  if margin_mv lt vds_margin_min_mv
    let vds_margin_min_mv = margin_mv
  end
end

* show the budget's rule for comparison
let ut_mv = 1000 * 1.380649e-23 * @n.xamp.xstage2.xn1.nsg13_lv_nmos[tk] / 1.602176634e-19
let three_ut_mv = 3 * ut_mv
echo "3 UT at the run temperature  $&three_ut_mv mV"

* flip switches that are on
* A switch counts as on below 10 MOhm, so the off ones drop out.
let ron_flip_kohm = 0
foreach k $enabled
  foreach s xsi1 xsi2 xsi3 xsi4
    let ron_kohm = 1e-3 / @n.xf{$k}.{$s}.nsg13_hv_nmos[gds]
    if ron_kohm lt 1e4
      if ron_kohm gt ron_flip_kohm
        let ron_flip_kohm = ron_kohm
      end
    end
  end
end

* pseudoresistor and the gate current into vg
* The leakage into each virtual ground leaves through its pseudoresistor, so
* its offset from VCMI over Rb gives the current.
let rb_gohm = 1m / abs(i(VRB)) / 1e9
let ilim_pa = abs(i(VRL)) * 1e12
let ig_vgp_pa = 1e3 * (v(xamp.vgp) - v(xamp.vcmi)) / rb_gohm
let ig_vgn_pa = 1e3 * (v(xamp.vgn) - v(xamp.vcmi)) / rb_gohm
let ig_vg_max_pa = abs(ig_vgp_pa)
if abs(ig_vgn_pa) gt ig_vg_max_pa
  let ig_vg_max_pa = abs(ig_vgn_pa)
end
let vg_cm_error_mv = abs(500 * (v(xamp.vgp) + v(xamp.vgn)) - 1000 * v(xamp.vcmi))

* common modes
let o1_cm_mv = 500 * (v(xamp.o1p) + v(xamp.o1n))
let vb2_mv = 1000 * v(xamp.vb2)
let vcmi_mv = 1000 * v(xamp.vcmi)
let vg_cm_mv = 500 * (v(xamp.vgp) + v(xamp.vgn))
let out_cm_mv = 500 * (v(outp) + v(outn))

* Refuse a group that no device reached, so a broken list cannot pass.
let empty = 0
foreach g slice_in_n slice_in_p slice_casc_n slice_casc_p slice_tail stage2_n stage2_p
  let low = {$g}_mv
  if low gt 1e8
    echo "error: no device in group $g"
    let empty = 1
  end
end
if o1_moved_uv gt 1
  let empty = 1
end
if empty eq 0
  print vds_margin_min_mv slice_in_n_mv slice_in_p_mv slice_casc_n_mv slice_casc_p_mv slice_tail_mv stage2_n_mv stage2_p_mv
  print o1_cm_mv vg_cm_mv out_cm_mv vb2_mv vcmi_mv
  print ig_vg_max_pa ig_vgp_pa ig_vgn_pa rb_gohm ilim_pa vg_cm_error_mv ron_flip_kohm
end
.endc
.end
