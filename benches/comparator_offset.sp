* arbwake_comparator residual offset after auto-zero, by bisection

.param period=30.5176u threshold=0.4 overdrive=30m

* some mismatch draws leave the operating point to source stepping, which
* fails there, so the bias lines and the three inverters get a starting
* guess; the plain Newton start is skipped because its failure, though
* rescued by gmin stepping, is reported again when the transient first pauses
.option noopiter

* every node gets 1 TOhm to ground, as in the chain; two slow_cold draws stopped
* on a quiet CLK edge without it
.option rshunt=1e12
.nodeset v(icmp)=0.27 v(xcmp.pbias)={vdd-0.43} v(xcmp.pbias1)={vdd-0.43}
+ v(xcmp.in1)=0.28 v(xcmp.in2)=0.28 v(xcmp.in3)=0.28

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

* wire loads of the level above (spice/arbwake.spice) on the nets the bench
* drives. Without them the 1 kOhm sources drive nodes of about a femtofarad,
* and a few slow_cold runs stopped on a quiet CLK edge.
xwire_clk clk 0 cparasitic c=20f
xwire_en en 0 cparasitic c=10f
xwire_icmp icmp 0 cparasitic c=5f
xwire_reset resetb 0 cparasitic c=5f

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
* vrest stands for the detector's replica pole
vrest rest_source 0 {threshold}
rrest rest_source vrest 100k
crest vrest 0 6.6p
vsig sig_source 0 {threshold+overdrive}
rsig sig_source vsig 100k
csig vsig 0 10p

* device under test
xcmp vdd 0 icmp clk resetb vsig vthr vrest toff cmp arbwake_comparator
ccmp cmp 0 10f

.control
save v(cmp) v(vdd)

* one transient, one decision a clock. The transient pauses 2 us into each
* phase 1, reads the decision that just ended and sets vsig for the next one.
* A test decision of pos follows a +30 mV decision, one of neg a -30 mV one.
* One of after_high or after_low follows a decision near the threshold that
* went high or low: another test, or else the end of the pos bracket on
* that side, moved out a bracket further each time it went the other way.
* The first decision, from the operating point, is +30 mV.
let period = 30.5176e-6
let threshold = 0.4
let span = 4.5e-3
let low = 0*vector(4)
let high = 0*vector(4)
let first_low = 0*vector(4)
let first_high = 0*vector(4)
let steps = 0*vector(4)
let widened = 0*vector(4)
let result = 0*vector(4)
let tries = 0*vector(4)
let probe = 0*vector(4)

* pos starts on -0.5 to 2 mV, where every corner's nominal offset lies
let low[0] = -0.5e-3
let high[0] = 2e-3
let first_low[0] = low[0]
let first_high[0] = high[0]
let steps[0] = 4
let search = 0
let owner = -1
let test = 0
let done = 0
let failed = 0
let clock = 1
let next = period + 2e-6

* the step is held to 0.2 us: with 1 us steps through a quiet phase 1, some runs
* stopped on the next CLK edge with a timestep too small, and on the extracted core
* 0.5 us steps over a marginal decision's slow phase 2 stopped more of them while the
* output gate regenerated (doc/notes/comparator-offset-extracted-timestep.md)
stop when time > $&next
tran 1u 2m 0 0.2u
while done = 0
  let level = v(cmp)[length(v(cmp))-1]/v(vdd)[length(v(vdd))-1]

  * a transient that stopped short ends the searches
  if time[length(time)-1] < next
    let failed = 1
    let done = 1
  end

  * score the test decision that just ended
  if owner >= 0
    let hit = 0
    if level > 0.5
      let hit = 1
    end
    if probe[owner] = 0
      if hit = 1
        let high[owner] = test
      else
        let low[owner] = test
      end
      let steps[owner] = steps[owner] - 1

      * if every test went the same way, the untested end of the first
      * bracket is tried once; where it goes the same way too, the search
      * goes on beyond it, out to the span
      if steps[owner] = 0
        if widened[owner] = 0
          if low[owner] = first_low[owner]
            let probe[owner] = -1
            let steps[owner] = 1
          end
          if high[owner] = first_high[owner]
            let probe[owner] = 1
            let steps[owner] = 1
          end
          let widened[owner] = 1
        end
      end
    else
      let steps[owner] = 0
      if probe[owner] = 1
        if hit = 0
          let low[owner] = first_high[owner]
          let high[owner] = span
          let steps[owner] = 6
        end
      else
        if hit = 1
          let high[owner] = first_low[owner]
          let low[owner] = -span
          let steps[owner] = 6
        end
      end
      let probe[owner] = 0
    end
    if steps[owner] = 0
      let result[owner] = (low[owner] + high[owner])/2
    end
  end

  * the others start two steps of pos wide around its result
  if search < 2
    if steps[search] = 0
      let search = search + 1
      let width = high[0] - low[0]
      let first = search
      let last = search
      if search = 2
        let last = 3
      end
      while first <= last
        let low[first] = result[0] - width
        let high[first] = result[0] + width
        let first_low[first] = low[first]
        let first_high[first] = high[first]
        let steps[first] = 2
        let first = first + 1
      end
    end
  end

  * next decision
  if search < 2
    if owner < 0
      let owner = search
      let test = (low[search] + high[search])/2
      if probe[search] = 1
        let test = first_high[search]
      end
      if probe[search] = -1
        let test = first_low[search]
      end
      let value = test
    else
      let owner = -1
      let value = 0.03
      if search = 1
        let value = -0.03
      end
    end
  else
    let side = 3
    if level > 0.5
      let side = 2
    end
    if steps[side] > 0
      let owner = side
      let test = (low[side] + high[side])/2
      if probe[side] = 1
        let test = first_high[side]
      end
      if probe[side] = -1
        let test = first_low[side]
      end
      let value = test
    else
      let owner = -1
      let side = 5 - side
      let width = high[0] - low[0]
      let value = low[0] - tries[side]*width
      if side = 2
        let value = high[0] + tries[side]*width
      end
      let tries[side] = tries[side] + 1
      if steps[side] = 0
        let done = 1
      end
    end
  end

  if done = 0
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

if failed > 0
  echo "error: a transient stopped before the decision"
else
  let offset_pos_mv = 1000*result[0]
  let offset_neg_mv = 1000*result[1]
  let offset_after_high_mv = 1000*result[2]
  let offset_after_low_mv = 1000*result[3]
  print offset_pos_mv offset_neg_mv offset_after_high_mv offset_after_low_mv
end
.endc

.end
