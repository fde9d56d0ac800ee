* qshift mixer common-mode loop gain, broken at the sink gates

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* bias references until the bias block is in
ibp vbp vss 1u
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
ibn vdd vbn 1u
xbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1

* data mode with the inputs at their common mode and the quads held
vma ma 0 0.35
vmb mb 0 0.35
vhi hi 0 {vdd}
vlo lo 0 0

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
vdummy dummy 0 0.25
xdp dummy cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1
xdn dummy cmo vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1

* loop break, closed for the operating point and then opened at that point
rlink cmo inj 1m
rdrive drive inj 1t
vac drive 0 dc 0 ac 1

* next stages: averager in bypass, comparator in reset
vcal cal 0 0
vclear clear 0 0
vclk clk 0 0
xavg outp outn cp cn cal clear vdd vss averager
xcmp cp cn clk dout vbp vbn vdd vss comparator

.control
set num_threads=1
save cmo inj outp outn
op
let cm_mv = 500 * (v(outp) + v(outn))
echo "out_cm_mv = $&cm_mv"
let vsink = v(cmo)
alter vac dc = vsink
alter rlink = 1t
alter rdrive = 1m
ac dec 40 1k 10g
let loop = -v(cmo) / v(inj)
let mag = abs(loop)
let phase_deg = 180 / pi * cph(loop)
let dc_gain_db = 20 * log10(mag[0])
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
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
