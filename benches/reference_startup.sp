* arbwake_reference start-up after enable

vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 10u 0 10.1u {vdd})
ren en_source en 1k

xref vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference

* each diode stands for the consuming cell's own ibias diode
vmeter iamp iamp_load 0
xamp_load iamp_load iamp_load 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xdet_load idet idet 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xavg_load iavg iavg 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xcmp_load icmp icmp 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* vcm gate loads and routing across the macro
xvcm_gate1 0 vcm 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xvcm_gate2 0 vcm 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xvcm_gate3 0 vcm 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xvcm_wire vcm 0 cparasitic c=20f

xbgood_load bgood 0 cparasitic c=10f

.control
save v(en) v(vdd) v(vcm) v(bgood) i(vmeter) i(vdd)
tran 20n 300u

let half = v(vdd)[0]/2
let floor = 50e-9
let current = i(vmeter)

* a failed measure keeps an old value and voids the run, so each one below
* runs only where its crossing is known to exist
let t_enable = -1
let t_low = -1
let t_high = -1
let t_good = -1
let i_enable = 0

meas tran i_final avg i(vmeter) from=290u to=300u
meas tran v_final avg v(vcm) from=290u to=300u
meas tran i_supply avg i(vdd) from=290u to=300u
let band_low = 0.95*i_final
let band_high = 1.05*i_final

if (vecmin(v(en)) lt half) and (vecmax(v(en)) gt half)
  meas tran t_enable when v(en)=half rise=1
  meas tran i_enable find i(vmeter) at=t_enable
end
if (vecmin(current) lt band_low) and (vecmax(current) gt band_low)
  meas tran t_low when i(vmeter)=band_low cross=last
end
if (vecmin(current) lt band_high) and (vecmax(current) gt band_high)
  meas tran t_high when i(vmeter)=band_high cross=last
end
if (vecmin(v(bgood)) lt half) and (vecmax(v(bgood)) gt half)
  meas tran t_good when v(bgood)=half rise=1
end

* settled at the last crossing of either band edge, or at enable when the
* current is already inside the band there and never leaves it
let t_settled = t_enable
if t_low gt t_settled
  let t_settled = t_low
end
if t_high gt t_settled
  let t_settled = t_high
end
let in_band = (i_enable ge band_low) and (i_enable le band_high)

if t_enable lt 0
  echo "error: enable never crossed vdd/2"
else
  if i_final lt floor
    * a core that never starts has not settled within the run
    let settle_us = (time[length(time)-1] - t_enable)*1e6
    print settle_us
  else
    if (t_settled gt t_enable) or in_band
      let settle_us = (t_settled - t_enable)*1e6
      print settle_us
    else
      echo "error: current outside the band at enable and never crossing it"
    end
  end
  if t_good gt t_enable
    let bgood_us = (t_good - t_enable)*1e6
    print bgood_us
  else
    let bgood_us = (time[length(time)-1] - t_enable)*1e6
    print bgood_us
  end
end

let iamp_na = i_final*1e9
let vcm_v = v_final
let supply_ua = -i_supply*1e6
print iamp_na vcm_v supply_ua
.endc

.end
