feedback loops: phase margins

vdd vdd 0 {vdd}
vss vss 0 0

* charge-pump buffer
* This copies the dump buffer of xschem/chargepump.sch with the gate of MB2 taken out to cp_sense,
* so that the loop can be broken there. Keep it in step with the schematic.
xcp_bias cp_vbp cp_vbn vdd vss bias
vcp_tune cp_tune vss 0.5
xcp_b1 cp_mirror cp_tune cp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp_b2 cp_dump cp_sense cp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xcp_b3 cp_mirror cp_mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xcp_b4 cp_dump cp_mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xcp_bt cp_tail cp_vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcp_cd cp_dump vss cap_cmim w=12e-6 l=12e-6 m=1
xcp_cw1 cp_dump vss cparasitic C=2f
xcp_cw2 cp_mirror vss cparasitic C=2f
xcp_cw3 cp_tail vss cparasitic C=2f

* pump sources at 1.5 uA, both steered to the dump node
icp_ref cp_pgate vss 1.5u
xcp_pr cp_pgate cp_pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xcp_pm cp_ngate cp_pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xcp_nr cp_ngate cp_ngate vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
xcp_ps cp_up_source cp_pgate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xcp_pd cp_dump vss cp_up_source vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xcp_ns cp_down_source cp_ngate vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
xcp_nd cp_dump vdd cp_down_source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcp_cw4 cp_up_source vss cparasitic C=2f
xcp_cw5 cp_down_source vss cparasitic C=2f

* charge-pump loop break, closed for the operating point and then opened at that point
rcp_link cp_dump cp_sense 1m
rcp_drive cp_drive cp_sense 1t
vcp_ac cp_drive vss dc 0 ac 1

* mixer common-mode loop
xmx_bias vbp vbn vdd vss bias

* data mode with the inputs at their common mode and the quads held
vma ma vss 0.35
vmb mb vss 0.35
vhi hi vss {vdd}
vlo lo vss 0

* mixer as in spice/mixer.spice, with cmo split into an amplifier side and a sink side
xmbn vbpb vbn vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
xmbp vbpb vbpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 m=1
xa ma ma hi lo outn outp vdd vbp vdd vss gilbert
xb mb mb hi lo outp outn vdd vbpb vdd vss gilbert
xrlp outp vss vss rppd w=2e-6 l=77e-6 b=0 m=1
xrln outn vss vss rppd w=2e-6 l=77e-6 b=0 m=1
xcm outp outn cmo vbp vdd vss cmfb
xsp outp inj vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1
xsn outn inj vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1
xcwp outp vss cparasitic C=5f
xcwn outn vss cparasitic C=5f
xcwc cmo vss cparasitic C=2f
xcwl vbpb vss cparasitic C=5f

* sink gate load kept on the amplifier side
vdummy dummy vss 0.25
xdp dummy cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1
xdn dummy cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1

* mixer loop break, as for the pump
rmx_link cmo inj 1m
rmx_drive drive inj 1t
vmx_ac drive vss dc 0 ac 1

* next stages: averager in bypass, comparator in reset
vcal cal vss 0
vclear clear vss 0
vclk clk vss 0
xavg outp outn cp cn cal clear vdd vss averager
xcmp cp cn clk dout vbp vbn vdd vss comparator

.option method=gear reltol=1e-4
.control
set num_threads=1
save cp_dump cp_sense cmo inj outp outn

* both loops closed
op
let cm_mv = 500 * (v(outp) + v(outn))
echo "out_cm_mv = $&cm_mv"
let dc_sense = v(cmo)
alter vmx_ac dc = dc_sense
alter rmx_link = 1t
alter rmx_drive = 1m

* mixer common-mode loop
ac dec 40 1k 10g
let loop = -v(cmo) / v(inj)
let mag = abs(loop)
let phase_deg = 180 / pi * cph(loop)
let cmfb_dc_gain_db = 20 * log10(mag[0])
let ugf = -1
meas ac ugf when mag=1 fall=1
if ugf > 0
  meas ac phase_ugf find phase_deg at=$&ugf
  let cmfb_pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
else
  let cmfb_pm_deg = -999
  let ugf_mhz = -1
end
echo "cmfb_dc_gain_db = $&cmfb_dc_gain_db"
echo "cmfb_ugf_mhz = $&ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* charge-pump buffer over the locked tuning range
* The worst margin is printed. A point without a crossover has a loop gain under one, so the
* buffer no longer holds the dump node and the point counts as a failure.
set worst = 999
foreach tune 0.30 0.40 0.55 0.70
  alter vcp_tune dc = $tune
  alter rcp_link = 1m
  alter rcp_drive = 1t
  op
  let dc_dump = v(cp_dump)
  alter vcp_ac dc = dc_dump
  alter rcp_link = 1t
  alter rcp_drive = 1m
  ac dec 40 1k 10g
  let cp_loop = -v(cp_dump) / v(cp_sense)
  let cp_mag = abs(cp_loop)
  let cp_phase_deg = 180 / pi * cph(cp_loop)
  let cp_gain_db = 20 * log10(cp_mag[0])
  let cp_ugf = -1
  meas ac cp_ugf when cp_mag=1 fall=1
  if cp_ugf > 0
    meas ac cp_phase find cp_phase_deg at=$&cp_ugf
    let cp_pm = 180 + cp_phase
  else
    let cp_pm = -999
  end
  if cp_pm < $worst
    set worst = "$&cp_pm"
  end
  echo "buffer at $tune V: dc gain $&cp_gain_db dB, margin $&cp_pm deg"
end
echo "cpbuf_pm_deg = $worst"
.endc
.end
