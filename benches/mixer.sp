* qshift mixer block bench: calmux, mixer, averager in bypass and comparator at 40 Mb/s

.param tb=25n
.param phase=0
.param late=0
.param edge=150p
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* bias block with the top level's decoupling
xbias vbp vbn vdd vss bias
xdecap_p vbp vdd cap_cmim w=12e-6 l=12e-6 m=1
xdecap_n vbn vss cap_cmim w=12e-6 l=12e-6 m=1

* msk phase in quarter turns, one step of +1 or -1 a bit
vq q 0 pwl({0*tb} 0 {1*tb} 1 {2*tb} 0 {3*tb} 1 {4*tb} 2 {5*tb} 1 {6*tb} 0 {7*tb} 1 {8*tb} 0 {9*tb} 1
+ {10*tb} 2 {11*tb} 3 {12*tb} 2 {13*tb} 1 {14*tb} 0 {15*tb} 1 {16*tb} 0 {17*tb} -1 {18*tb} 0 {19*tb} 1
+ {20*tb} 0 {21*tb} 1 {22*tb} 0 {23*tb} -1 {24*tb} 0 {25*tb} 1 {26*tb} 2 {27*tb} 3 {28*tb} 2 {29*tb} 3
+ {30*tb} 2 {31*tb} 1 {32*tb} 0)
vqd qd 0 pwl({0*tb} 0 {1*tb} 1 {2*tb} 0 {3*tb} 1 {4*tb} 2 {5*tb} 1 {6*tb} 0 {7*tb} 1 {8*tb} 0 {9*tb} 1
+ {10*tb} 2 {11*tb} 3 {12*tb} 2 {13*tb} 1 {14*tb} 0 {15*tb} 1 {16*tb} 0 {17*tb} -1 {18*tb} 0 {19*tb} 1
+ {20*tb} 0 {21*tb} 1 {22*tb} 0 {23*tb} -1 {24*tb} 0 {25*tb} 1 {26*tb} 2 {27*tb} 3 {28*tb} 2 {29*tb} 3
+ {30*tb} 2 {31*tb} 1 {32*tb} 0) td={tb*(1+late/90)}

* baseband tones through 1 kOhm
bip sip 0 v=0.35+0.15*cos(1.5708*v(q)+phase*3.14159/180)
bin sin 0 v=0.35-0.15*cos(1.5708*v(q)+phase*3.14159/180)
bqp sqp 0 v=0.35+0.15*sin(1.5708*v(q)+phase*3.14159/180)
bqn sqn 0 v=0.35-0.15*sin(1.5708*v(q)+phase*3.14159/180)
rip sip ip 1k
rin sin in 1k
rqp sqp qp 1k
rqn sqn qn 1k

* quad drives, sign of the tones one bit late, with real edges
* late is in degrees of the tone, whose period is four bits
blip slip 0 v={vdd}/2*(1+tanh(120*cos(1.5708*v(qd)+phase*3.14159/180)))
blin slin 0 v={vdd}/2*(1-tanh(120*cos(1.5708*v(qd)+phase*3.14159/180)))
blqp slqp 0 v={vdd}/2*(1+tanh(120*sin(1.5708*v(qd)+phase*3.14159/180)))
blqn slqn 0 v={vdd}/2*(1-tanh(120*sin(1.5708*v(qd)+phase*3.14159/180)))
rlip slip loi_p 300
rlin slin loi_n 300
rlqp slqp loq_p 300
rlqn slqn loq_n 300

* bit clock rising at 0.9 of each bit
vclk sclk 0 pulse(0 {vdd} {0.9*tb} {edge} {edge} {tb/2-edge} {tb})
rclk sclk clk 200

vcal cal 0 0
vclear clear 0 0

xmux ip in qp qn csp csn cal ma_p ma_n mb_p mb_n li_p li_n lq_p lq_n vdd vss calmux
xcs vss vss cal csp csn vdd vss calsine
* line inputs, estimated
cli_p li_p 0 20f
cli_n li_n 0 20f
clq_p lq_p 0 20f
clq_n lq_n 0 20f
xmix ma_p ma_n mb_p mb_n loq_p loq_n loi_p loi_n outp outn cal vbp vbn vdd vss mixer
xavg outp outn cp cn cal clear vdd vss averager
xcmp cp cn clk dout vbp vbn vdd vss comparator

.include $ROOT/spice/mixer.spice

.control
set num_threads=1
save outp outn cp cn dout
compose bits values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 0 1 1 0 1 0 0 1 1 1 1 0 1 0 0 0
let tbv = 25e-9
let step = 50e-12
let first = 3
let nbits = 32
tran 50p 825n
linearize outp outn dout
let vd = v(outp) - v(outn)
let errors = 0
let margin = 1
let k = first
while k < nbits
  let isample = floor((k + 0.9) * tbv / step + 0.5)
  let iread = floor((k + 0.9) * tbv / step + 0.5) + 200
  let want = 2 * bits[k] - 1
  let m = want * vd[isample]
  if m < margin
    let margin = m
  end
  let got = 2 * (v(dout)[iread] gt 0.5) - 1
  if got ne want
    let errors = errors + 1
  end
  let k = k + 1
end
let bits_compared = nbits - first
let margin_mv = margin * 1000
echo "bits = $&bits_compared"
echo "errors = $&errors"
echo "margin_mv = $&margin_mv"
.endc
.end
