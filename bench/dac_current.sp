diocal dac summed current at every code, dc

.include ../netlist/diocal.sp

* schedule
.param vdig=vdd
.csparam level={vdd}

* supply
vdd vdd 0 {vdd}

* reference current, 5 Mohm and 0.5 pF source
iref 0 irefp dc 20u
rirefp irefp 0 5meg
cirefp irefp 0 0.5p

* vcal and vctrl through 10 kohm
vcal vcals 0 0.9
rcal vcals vcal 10k
vctrl vctrls 0 0.9
rctrl vctrls vctrl 10k

* hold high, as during calibration, and the code bits, all on vdd levels through 1 kohm
vhold holds 0 {vdd}
rhold holds hold 1k
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* device under test: bias, dac, core and decoupling, with the core on a vss of its own
* phb is held low, so the stage that drives it conducts the whole ring current into its meter
* with its pull-up fully on, and every other stage rests at one rail
xbias vdd 0 irefp vcal vctrl hold vbp vbc vbd bias
xdac vdd 0 vbp vbc vbd c0 c1 c2 c3 c4 c5 x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 dac
xcore vdd vss_ring vbc x0 x1 x2 x3 x4 x5 x6 g1 g2 g3 g4 g5 g6 pha phb core
xdecap vdd vbp vbc vbd decap
vring_meter vss_ring 0 0
vphb_meter phb 0 0

.save i(vring_meter) i(vphb_meter)

.control
echo "schedule codes 64"
echo "code current" > dac_current.txt
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let volts = (rest - 2 * floor(rest / 2)) * level
    alter vc$&bit dc = $&volts
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let ring = i(vring_meter) + i(vphb_meter)
  echo "$&code $&ring" >> dac_current.txt
  destroy
  let code = code + 1
end
.endc

.end
