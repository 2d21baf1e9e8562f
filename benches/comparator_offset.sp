* arbwake_comparator residual offset after auto-zero, by bisection

.include ../build/netlist/arbwake_reference_live.spice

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
* vrest stands for the detector's replica output, about 85 kOhm and 5 pF
vrest rest_source 0 {threshold}
rrest rest_source vrest 100k
crest vrest 0 5p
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
* Four searches share it: pos tests follow a +30 mV decision, neg tests a
* -30 mV one, after_high and after_low tests a decision near the threshold
* that went high or low. Each search keeps the highest input that went low
* and the lowest that went high, both tested, and ends when they lie within
* the resolution.
let period = 30.5176e-6
let threshold = 0.4
let resolution = 20e-6
let span = 4.5e-3
let low = 0*vector(4)
let high = 0*vector(4)
let has_low = 0*vector(4)
let has_high = 0*vector(4)
let guess = 0*vector(4)
let stride = 0*vector(4)
let tests = 0*vector(4)
let finished = 0*vector(4)
let result = 0*vector(4)

* pos starts near every corner's nominal offset, and the others start at
* the result before them, one resolution step wide
let guess[0] = 1e-3
let stride[0] = 80e-6
let search = 0
let owner = -1
let test = 0
let hit = 0
let wrong = 0
let done = 0
let failed = 0
let lost = 0
let clock = 1

* the stop condition reads next with six digits, so next is kept on a 10 ns grid;
* otherwise a time point between the printed and the exact value ends the pause
* early and reads as a transient that stopped short
let next = floor((period + 2e-6)/10e-9)*10e-9

* the step is held to 0.2 us: 1 us steps through a quiet phase 1 stopped some runs
* on the next CLK edge, and on the extracted core 0.5 us steps stopped more runs in
* phase 2 of marginal decisions (doc/notes/comparator-offset-reference-nodes.md)
stop when time > $&next
tran 1u 2m 0 0.2u
while done = 0
  let level = v(cmp)[length(v(cmp))-1]/v(vdd)[length(v(vdd))-1]
  let hit = 0
  if level > 0.5
    let hit = 1
  end

  * a transient that stopped short ends the searches
  if time[length(time)-1] < next
    let failed = 1
    let done = 1
  end

  * score the test decision that just ended
  if owner >= 0
    let tests[owner] = tests[owner] + 1
    if hit = 1
      let high[owner] = test
      let has_high[owner] = 1
    else
      let low[owner] = test
      let has_low[owner] = 1
    end
    if has_low[owner] + has_high[owner] < 2
      if tests[owner] > 1
        let stride[owner] = 2*stride[owner]
      end
    else
      if high[owner] - low[owner] < 1.001*resolution
        let finished[owner] = 1
        let result[owner] = (low[owner] + high[owner])/2
      end
    end

    * a search that leaves the span has no threshold
    if abs(test) > span
      let lost = 1
      let done = 1
    end
  end

  * the next search starts where the last one ended
  if search < 2
    if finished[search] = 1
      let search = search + 1
      let first = search
      let last = search
      if search = 2
        let last = 3
      end
      while first <= last
        let guess[first] = result[search - 1]
        if search = 2
          let guess[first] = (result[0] + result[1])/2
        end
        let stride[first] = resolution
        let first = first + 1
      end
    end
  end

  * pos and neg alternate a conditioning decision and a test; after_high and
  * after_low take the decision near the threshold just made as theirs
  let value = 0
  if search < 2
    if owner < 0
      let owner = search
    else
      let owner = -1
      let value = 0.03
      if search = 1
        let value = -0.03
      end
    end
  else
    let side = 3
    if hit = 1
      let side = 2
    end
    if finished[side] = 0
      let owner = side
    else
      * the side just decided is done, so a decision near the threshold is
      * wanted on the other side; it is moved out until it goes that way
      let owner = -1
      let other = 5 - side
      let wrong = wrong + 1
      let value = result[side] - wrong*resolution
      if other = 2
        let value = result[side] + wrong*resolution
      end
      if finished[other] = 1
        let done = 1
      end
    end
  end
  if owner >= 0
    if has_low[owner] + has_high[owner] = 0
      let test = guess[owner]
    else
      let test = (low[owner] + high[owner])/2
      if has_high[owner] = 0
        let test = low[owner] + stride[owner]
      end
      if has_low[owner] = 0
        let test = high[owner] - stride[owner]
      end
    end
    let value = test
  end

  if done = 0
    let source = threshold + value
    alter vsig dc = $&source
    let clock = clock + 1
    let next = floor((clock*period + 2e-6)/10e-9)*10e-9
    delete all
    stop when time > $&next
    resume
  end
end
rusage time totiter accept rejected

if failed > 0
  echo "error: a transient stopped before the decision"
else
  if lost > 0
    echo "error: a search left the span of 4.5 mV without a threshold"
  else
    let offset_pos_mv = 1000*result[0]
    let offset_neg_mv = 1000*result[1]
    let offset_after_high_mv = 1000*result[2]
    let offset_after_low_mv = 1000*result[3]
    let bracket_pos_uv = 1e6*(high[0] - low[0])
    let bracket_neg_uv = 1e6*(high[1] - low[1])
    let bracket_after_high_uv = 1e6*(high[2] - low[2])
    let bracket_after_low_uv = 1e6*(high[3] - low[3])
    let decisions = clock
    print offset_pos_mv offset_neg_mv offset_after_high_mv offset_after_low_mv
    print bracket_pos_uv bracket_neg_uv bracket_after_high_uv bracket_after_low_uv decisions
  end
end
.endc

.end
