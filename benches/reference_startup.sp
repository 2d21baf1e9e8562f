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
save v(en) v(vcm) v(bgood) i(vmeter) i(vdd)
tran 20n 300u

meas tran i_final avg i(vmeter) from=290u to=300u
meas tran v_final avg v(vcm) from=290u to=300u
meas tran i_supply avg i(vdd) from=290u to=300u

let iamp_na = i_final*1e9
let vcm_v = v_final
let supply_ua = -i_supply*1e6
print iamp_na vcm_v supply_ua

* settle_us and bgood_us are taken from this file by benches/reference_post.py
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) i(vmeter) v(bgood)
.endc

.end
