* arbwake_comparator residual offset after auto-zero, by bisection

.param period=30.5176u threshold=0.4 overdrive=30m test=0

* some mismatch draws leave the operating point to source stepping, which
* fails there, so the two bias lines get a starting guess
.nodeset v(icmp)=0.27 v(xcmp.pbias)={vdd-0.43}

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

* clock starts high, so every step opens with a settled auto-zero
vclk clk_source 0 pulse({vdd} 0 {period/2} 20n 20n {period/2-20n} {period})
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 1u 0 1.02u {vdd})
rreset reset_source resetb 1k
vtoff toff_source 0 0.1
rtoff toff_source toff 10k

* vthr stands for the averager (10 pF) and vsig for the detector's second pole
* (10 pF), each driven through 100 kOhm. The 1 us time constant brings each
* new value within 1 uV of final long before the sampling edge 15 us later.
vthr thr_source 0 {threshold}
rthr thr_source vthr 100k
cthr vthr 0 10p
vsig sig_source 0 pwl(0 {threshold+overdrive} {period+100n} {threshold+overdrive} {period+200n} {threshold+test})
rsig sig_source vsig 100k
csig vsig 0 10p

* device under test
xcmp vdd 0 icmp clk resetb vsig vthr toff cmp arbwake_comparator
ccmp cmp 0 10f

.control
save v(cmp) v(vdd)

* one step is two clocks: the first decides the overdrive, the second the
* value under test, so the auto-zero residue of the first decision is seen
let offsets = vector(2)
let side = 0
let failed = 0
foreach first 0.03 -0.03
  let low = -0.02
  let high = 0.02
  repeat 10
    let middle = (low + high)/2
    alterparam overdrive = $first
    alterparam test = $&middle

    set finish = 0
    set level = 0
    reset
    tran 1u 62u
    let finish = time[length(time)-1]
    let level = v(cmp)[length(v(cmp))-1]/v(vdd)[length(v(vdd))-1]
    set finish = $&finish
    set level = $&level
    setplot const
    destroy all
    if $finish < 61.9e-6
      let failed = 1
    end

    if $level > 0.5
      let high = middle
    else
      let low = middle
    end
  end
  let offsets[side] = 1000*(low + high)/2
  let side = side + 1
end

if failed > 0
  echo "error: a transient stopped before the decision"
else
  let offset_pos_mv = offsets[0]
  let offset_neg_mv = offsets[1]
  let offset_mv = offset_pos_mv
  if abs(offset_neg_mv) > abs(offset_pos_mv)
    let offset_mv = offset_neg_mv
  end
  print offset_mv offset_pos_mv offset_neg_mv
end
.endc

.end
