* warpnotch comparator input offset

.param vin_cm=0.72 rnode=1.5k cnode=1.6p
.param vdiff=0 vpre=0

* Supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 50u
xbias ibias vbn vbp vcm vcas vdd 0 bias

* Clock from 50 ohm, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clksrc clk 50
xclk clk clki clkb vdd 0 clkbuf
cwclk clki 0 10f

* Node B from 1.5 kOhm and 1.6 pF per side, so kickback lands on a node like the tank's.
* The differential source is vdiff-vpre for the first two decisions, then vdiff.
vsp sp 0 pwl(0 {vin_cm+(vdiff-vpre)/2} 4.5n {vin_cm+(vdiff-vpre)/2} 4.6n {vin_cm+vdiff/2})
vsn sn 0 pwl(0 {vin_cm-(vdiff-vpre)/2} 4.5n {vin_cm-(vdiff-vpre)/2} 4.6n {vin_cm-vdiff/2})
rsp sp bp {rnode}
rsn sn bn {rnode}
cbp bp 0 {cnode}
cbn bn 0 {cnode}

* Test mode, where the comparator must toggle on the smallest swing
vtest test 0 {vdd}
vboost boost 0 {vdd}

* Comparator with the top level's wire and bench loads
xpre bp bn prep pren boost vbn vdd 0 preamp
xlat prep pren clki clkb out qb test boost vbn vdd 0 latch
cwq out 0 15f
cwqb qb 0 15f
cout out 0 20f

* DAC drivers load the latch. Its outputs are held at the node common mode, so its
* switches sit at their operating points while its currents stay off node B.
vtank tank 0 {vin_cm}
xdac tank tank tank tank out qb test 0 vbn vcas vdd 0 dac

.options method=gear reltol=1e-4
.save v(out) v(vdd) v(bp) v(bn)

.control
set num_threads=1

* Search state lives in the const plot, because every analysis opens a new plot
let lo = 0
let hi = 0
let mid = 0
let high = 0
let node = 0
let nodelo = 0
let nodehi = 0
let bad = 0
let pass = 0
let step = 0
let centre = 0
let pre = 0
let stop = 0
let from = 0
let upto = 0
let trip = vector(3) * 0
let tripnode = vector(3) * 0

* Set the passes. The wide one holds the input steady from the operating point and
* judges the second and third decisions. The narrow ones search 0.23 mV either side of
* its result. They step the input 1 mV from the side of approach after two decisions
* there, and judge the sixth and seventh, by which time the step has settled to about
* 0.02 mV. Hysteresis is the rising trip point less the falling one. A pass that ends
* at the edge of its range withholds both figures.
let span = vector(3) * 0
let count = vector(3) * 0
let approach = vector(3) * 0
let span[0] = 30e-3
let span[1] = 0.234375e-3
let span[2] = 0.234375e-3
let count[0] = 10
let count[1] = 3
let count[2] = 3
let approach[1] = 1e-3
let approach[2] = -1e-3

* Bisect in each pass on the share of high decisions. The search steps the source, and
* the trip point is read as the node B voltage of the two closest steps, because the
* limiter pair in the preamp draws current from node B through the source resistance.
repeat 3
  setplot const
  let pre = approach[pass]
  alterparam vpre = $&pre
  let stop = 11.35e-9
  if pass > 0
    let stop = 21.35e-9
  end
  let from = stop - 4.35e-9
  let upto = stop - 0.05e-9
  let centre = trip[0]
  let lo = centre - span[pass]
  let hi = centre + span[pass]
  let nodelo = lo
  let nodehi = hi
  let step = 0
  repeat 10
    setplot const
    if step >= count[pass]
      break
    end
    if bad > 0
      break
    end
    let step = step + 1
    let mid = (lo + hi) / 2
    alterparam vdiff = $&mid
    reset
    tran 100p $&stop
    let outlevel = -1
    let supply = 0
    let nodeb = 1e3
    meas tran outlevel avg v(out) from=$&const.from to=$&const.upto
    meas tran supply avg v(vdd) from=$&const.from to=$&const.upto
    let nodediff = v(bp) - v(bn)
    meas tran nodeb avg nodediff from=$&const.from to=$&const.upto
    let const.high = -1
    if supply > 0
      let const.high = outlevel / supply
    end
    let const.node = nodeb
    setplot const
    if high < -0.5
      echo "error: no decision read in pass $&pass"
      let bad = 1
    end
    if abs(node) > 1
      echo "error: no node B voltage read in pass $&pass"
      let bad = 1
    end
    if high > 0.5
      let hi = mid
      let nodehi = node
    else
      let lo = mid
      let nodelo = node
    end
    echo "pass $&pass at $&mid V, node B $&node V: share high $&high"
    destroy all
  end
  setplot const
  let trip[pass] = (lo + hi) / 2
  let tripnode[pass] = (nodelo + nodehi) / 2
  if abs(trip[pass] - centre) > span[pass] - (hi - lo)
    echo "error: trip point of pass $&pass at the end of its search range"
    let bad = 1
  end
  let pass = pass + 1
end

* Report the middle of the two trip points, bp less bn
setplot const
let rising_mv = 1000 * tripnode[1]
let falling_mv = 1000 * tripnode[2]
let offset_mv = (rising_mv + falling_mv) / 2
let hysteresis_mv = rising_mv - falling_mv
echo "trip points $&rising_mv mV rising, $&falling_mv mV falling"
if bad = 0
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "error: no offset figure"
end
.endc
.end
