* arbwake_comparator residual offset after auto-zero, by bisection

.param period=30.5176u threshold=0.4 overdrive=30m

* some mismatch draws leave the operating point to source stepping, which
* fails there, so the two bias lines and the three inverters get a starting
* guess; the plain Newton start is skipped because its failure, though
* rescued by gmin stepping, is reported again when the transient first pauses
.option noopiter
.nodeset v(icmp)=0.27 v(xcmp.pbias)={vdd-0.43} v(xcmp.in1)=0.28 v(xcmp.in2)=0.28 v(xcmp.in3)=0.28

* supply and reference
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

xref vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference

* each diode stands for the consuming cell's own ibias diode
xamp_load iamp iamp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xdet_load idet idet 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xavg_load iavg iavg 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xvcm_gate 0 vcm 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xbgood_load bgood 0 cparasitic c=10f

* clock starts high, so the first decision opens with a settled auto-zero
vclk clk_source 0 pulse({vdd} 0 {period/2} 20n 20n {period/2-20n} {period})
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 1u 0 1.02u {vdd})
rreset reset_source resetb 1k
vtoff toff_source 0 0.1
rtoff toff_source toff 10k

* vthr stands for the averager (10 pF) and vsig for the detector's second pole
* (10 pF), each driven through 100 kOhm. vsig is set 2 us into each phase 1,
* and its 1 us time constant brings it within 1 uV long before sampling.
vthr thr_source 0 {threshold}
rthr thr_source vthr 100k
cthr vthr 0 10p
vsig sig_source 0 {threshold+overdrive}
rsig sig_source vsig 100k
csig vsig 0 10p

* device under test
xcmp vdd 0 icmp clk resetb vsig vthr toff cmp arbwake_comparator
ccmp cmp 0 10f

.control
save v(cmp) v(vdd)

* one transient, one decision a clock. The transient pauses 2 us into each
* phase 1, reads the decision that just ended and sets vsig for the next one.
* The first decision, from the operating point, is the first +30 mV one.
* Every test decision follows a set decision: +30 mV (pos), -30 mV (neg), or
* the last values found above and below the threshold by pos, so that the
* decision before is marginal (after_high, after_low).
let period = 30.5176e-6
let threshold = 0.4
let span = 4.5e-3
let low = vector(4)
let high = vector(4)
let first_low = vector(4)
let first_high = vector(4)
let steps = vector(4)
let widened = vector(4)
let result = vector(4)

* pos starts on -0.5 to 2 mV, where every corner's nominal offset lies
let low[0] = -0.5e-3
let high[0] = 2e-3
let first_low[0] = low[0]
let first_high[0] = high[0]
let steps[0] = 5
let search = 0
let stage = 1
let clock = 1
let test = 0
let next = period + 2e-6

* the step is held to 0.5 us as in the chain: with 1 us steps through a
* quiet phase 1, some runs stopped on the next CLK edge with a timestep too small
stop when time > $&next
tran 1u 2m 0 0.5u
while search < 4
  let level = v(cmp)[length(v(cmp))-1]/v(vdd)[length(v(vdd))-1]

  * score the test decision that just ended
  if stage = 2
    if level > 0.5
      let high[search] = test
    else
      let low[search] = test
    end
    let steps[search] = steps[search] - 1
    let stage = 0
  end

  * a search that never moved one end of its first bracket goes on beyond
  * that end, out to the span, once
  if steps[search] = 0
    if widened[search] = 0
      if low[search] = first_low[search]
        let high[search] = low[search]
        let low[search] = -span
        let steps[search] = 6
      end
      if high[search] = first_high[search]
        let low[search] = high[search]
        let high[search] = span
        let steps[search] = 6
      end
      let widened[search] = 1
    end
  end

  * the other searches start two steps of pos wide around its result
  if steps[search] = 0
    let result[search] = (low[search] + high[search])/2
    let search = search + 1
    if search < 4
      let width = high[0] - low[0]
      let low[search] = result[0] - width
      let high[search] = result[0] + width
      let first_low[search] = low[search]
      let first_high[search] = high[search]
      let steps[search] = 2
    end
  end

  * next decision: the set one, then the test
  if search < 4
    if stage = 0
      let value = 0.03
      if search = 1
        let value = -0.03
      end
      if search = 2
        let value = high[0]
      end
      if search = 3
        let value = low[0]
      end
    end
    if stage = 1
      let test = (low[search] + high[search])/2
      let value = test
    end
    let stage = stage + 1
    let source = threshold + value
    alter vsig dc = $&source
    let clock = clock + 1
    let next = clock*period + 2e-6
    delete all
    stop when time > $&next
    resume
  end
end
rusage time totiter accept rejected

let offset_pos_mv = 1000*result[0]
let offset_neg_mv = 1000*result[1]
let offset_after_high_mv = 1000*result[2]
let offset_after_low_mv = 1000*result[3]
print offset_pos_mv offset_neg_mv offset_after_high_mv offset_after_low_mv
.endc

.end
