amplifier loop gain with the pick-up coil and the detector load

vdd vdd 0 {vdd}

* reference, enabled
ren vdd en 1k
xref vdd 0 en iamp idet iavg icmp vcm bgood arbwake_reference
xload_avg iavg iavg 0 0 sg13_lv_nmos w=4u l=4u ng=2
xload_cmp icmp icmp 0 0 sg13_lv_nmos w=4u l=4u ng=2
cload_bgood bgood 0 5f

* amplifier, on its own supply source for its current
vdd_amp vdd_amp 0 {vdd}
xamp vdd_amp 0 iamp vcm lfin va arbwake_amplifier

* pick-up coil, q of 20 at 125 khz
ccoil lfin 0 330p
lcoil lfin coil 4.9m
rcoil coil emf 192
vemf emf 0 dc 0 ac 0

* detector as the load on va
xdet vdd 0 idet vcm va vsig vrest arbwake_detector
xload_vsig vsig 0 cparasitic c=10f
xwire_va va 0 cparasitic c=8f

* loop break
* The feedback network sits inside the cell, so the loop is opened by forcing one side
* at a time through a 1 F capacitor, which leaves the operating point alone.
* sum is the cell's inverting node, reached as xamp.sum.
cforce_sum xamp.sum drive_sum 1e-30
vdrive_sum drive_sum 0 dc 0 ac 1
cforce_va va drive_va 1e-30
vdrive_va drive_va 0 dc 0 ac 1

.control
set num_threads=1
op
let va_dc = v(va)
let vcm_dc = v(vcm)
let amplifier_supply_ua = -i(vdd_amp)*1e6
print va_dc vcm_dc amplifier_supply_ua

* forward gain, sum forced
alter cforce_sum c=1
ac dec 40 1k 100meg
let forward = v(va)/v(xamp.sum)
set forward_plot = $curplot

* feedback factor, va forced
alter cforce_sum c=1e-30
alter cforce_va c=1
ac dec 40 1k 100meg
let loop = -{$forward_plot}.forward*v(xamp.sum)/v(va)
let loop_db = vdb(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
* the unwrapped phase may start a turn away, so the margin is brought into (-180, 180]
let phase_margin_deg = 180+crossover_phase
while phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg-360
end
while phase_margin_deg <= -180
  let phase_margin_deg = phase_margin_deg+360
end
let crossover_khz = crossover_hz/1000
print phase_margin_deg
print crossover_khz

* closed loop from the coil
alter cforce_va c=1e-30
alter vemf acmag=1
ac dec 40 10k 1meg
let gain = mag(v(va)/v(lfin))
meas ac gain_125k find gain at=125k
.endc

.end
