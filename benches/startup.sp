bias start-up from a 10 us supply ramp

vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

xbias vbp vbn vdd 0 bias

* consumers' mirror gates
xload_p sense_p vbp vdd vdd sg13_lv_pmos w=120u l=2u ng=1 m=1
xload_n vdd vbn 0 0 sg13_lv_nmos w=20u l=2u ng=1 m=1

* one-unit pMOS mirror as the measured bias current
xmeas sense vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
vsense sense 0 0.5
vsense_p sense_p 0 0.5

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd vbp vbn i(vsense)
tran 10n 40u uic
let ib = i(vsense)
meas tran ib_end avg ib from=38u to=40u
let err = abs(ib - ib_end) / ib_end
let late = time * (err gt 0.05)
let settle = (vecmax(late) - 10u) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
let ibias = ib_end * 1e6
echo "ibias_ua = $&ibias"
.endc
.end
