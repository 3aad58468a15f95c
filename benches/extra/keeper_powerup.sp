keeper_powerup: input precharge after an all-zero power-up, en low
* ---------------------------------------------------------------
* keeper_powerup.sp  precharge of sum from an empty input capacitor
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply ramp with en held low
* ---------------------------------------------------------------
Vdd   vdd  0 pwl(0 0 10u 0 20u {vdd})
Ven   en_s 0 0
Xen   en_s en digital_pin
XMI1  enb  en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2  enb  en 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Keeper with the input source and the capacitor nodes
* ---------------------------------------------------------------
Isig norton 0 dc 0
Xsource norton sum source_network
XCA   nodea 0 cap_cmim w=146u l=146u
XCB   nodeb 0 cap_cmim w=292u l=292u
Xkeep en enb vref sum nodea nodeb vdd 0 vref_keeper

.control
save v(sum) v(vref) v(nodea) v(nodeb) v(norton) i(vdd)
* a 100 us step limit stalled at fast_hot when the precharge ended
tran 10u 1 0 20u

* Ready once sum stays within 15 mV of vref and the input capacitor has
* charged, so that under 15 nA flows in the source's 1 MOhm. Sum itself
* is held from the start, while the keeper charges the capacitor.
let error = abs(v(sum) - v(vref))
let source_error = abs(v(norton))
let error = error*(error ge source_error) + source_error*(source_error gt error)
let last = length(error) - 1
if error[last] > 15m
  let ready_ms = 1000
else
  meas tran t_ready when error=15m cross=last
  let ready_ms = t_ready*1e3
end
echo "ready_ms = $&ready_ms"
let offset_mv = (v(sum)[last] - v(vref)[last])*1e3
echo "final_offset_mv = $&offset_mv"
meas tran charge_avg avg i(vdd) from=20u to=0.1
let precharge_ua = -charge_avg*1e6
echo "supply_first_100ms_ua = $&precharge_ua"
meas tran idle_avg avg i(vdd) from=0.9 to=1
let idle_na = -idle_avg*1e9
echo "idle_na = $&idle_na"
.endc
.end
