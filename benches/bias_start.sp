bias_gen start-up from an enable step and from a slow supply ramp
* ---------------------------------------------------------------
* bias_start.sp  bias_gen start-up time, enable and ramp
* ---------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Case A: enable step, supply already up
* ---------------------------------------------------------------
Vdda   vdda 0 {vdd}
Vena   ensa 0 pulse(0 {vdd} 20u 5n 5n 10 20)
Rena   ensa ena 200
XIPA   enba ena vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINA   enba ena 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbga   ena enba vbna vbpa vcna vcpa vdda 0 bias_gen

* output sources with their pin loads
Xlpa   lpa ena enba vbpa vcpa vdda 0 iq_source iq=3.6
Xhpa   hpa ena enba vbpa vcpa vdda 0 iq_source iq=3.6
Xbpa   bpa ena enba vbpa vcpa vdda 0 iq_source iq=2
Xbra   bra ena enba vbpa vcpa vdda 0 iq_source iq=2
XLLA   lpa lpa 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLHA   hpa hpa 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBA   bpa bpa 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRA   bra bra 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rest of the macro as gate area on each line
XGPA   vdda vbpa vdda vdda sg13_lv_pmos w=600u l=2u   ng=75  as=102p ad=102p ps=1.25m pd=1.25m
XGNA   0    vbna 0    0    sg13_lv_nmos w=700u l=2u   ng=175 as=119p ad=119p ps=1.52m pd=1.52m
XGQA   vdda vcpa vdda vdda sg13_lv_pmos w=400u l=0.5u ng=50  as=68p  ad=68p  ps=0.83m pd=0.83m
XGCA   0    vcna 0    0    sg13_lv_nmos w=400u l=0.5u ng=100 as=68p  ad=68p  ps=0.87m pd=0.87m

* reference copy on vbn
XMRA   nma vbna 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmona  nla nma 0
XMLA   nla nla vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Case B: 1 ms supply ramp, en tied to the supply
* ---------------------------------------------------------------
Vddb   vddb 0 pwl(0 0 10u 0 1.01m {vdd})
Renb   vddb enb_ 200
XIPB   enbb enb_ vddb vddb sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINB   enbb enb_ 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbgb   enb_ enbb vbnb vbpb vcnb vcpb vddb 0 bias_gen

Xlpb   lpb enb_ enbb vbpb vcpb vddb 0 iq_source iq=3.6
Xhpb   hpb enb_ enbb vbpb vcpb vddb 0 iq_source iq=3.6
Xbpb   bpb enb_ enbb vbpb vcpb vddb 0 iq_source iq=2
Xbrb   brb enb_ enbb vbpb vcpb vddb 0 iq_source iq=2
XLLB   lpb lpb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLHB   hpb hpb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBB   bpb bpb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRB   brb brb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XGPB   vddb vbpb vddb vddb sg13_lv_pmos w=600u l=2u   ng=75  as=102p ad=102p ps=1.25m pd=1.25m
XGNB   0    vbnb 0    0    sg13_lv_nmos w=700u l=2u   ng=175 as=119p ad=119p ps=1.52m pd=1.52m
XGQB   vddb vcpb vddb vddb sg13_lv_pmos w=400u l=0.5u ng=50  as=68p  ad=68p  ps=0.83m pd=0.83m
XGCB   0    vcnb 0    0    sg13_lv_nmos w=400u l=0.5u ng=100 as=68p  ad=68p  ps=0.87m pd=0.87m

XMRB   nmb vbnb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmonb  nlb nmb 0
XMLB   nlb nlb vddb vddb sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Run and measure
* ---------------------------------------------------------------
.control
save i(vmona) i(vmonb) v(ena) v(vdda)
tran 20n 1.4m 0 50n

* Both copies end at the same supply; the mean over the last 50 us,
* 1.33 ms after the enable and 0.34 ms after the ramp, is the final value.
let late   = time ge 1.35m
let finala = mean(i(vmona)*late)/mean(late)
let finalb = mean(i(vmonb)*late)/mean(late)

* last sample outside the 1 % band
let outa   = abs(i(vmona)/finala - 1) gt 0.01
let outb   = abs(i(vmonb)/finalb - 1) gt 0.01
let lasta  = vecmax(time*outa)
let lastb  = vecmax(time*outb)

* enable instant: en at half supply
let vfinal = vecmax(v(vdda))
let below  = v(ena) lt vfinal/2
let ten    = vecmax(time*below)

let enable_us = (lasta - ten)*1e6
let ramp_us   = (lastb - 1.01m)*1e6
if ramp_us lt 0
  let ramp_us = 0
end

* a ramp copy that never reached the enabled current has not started
if abs(finalb/finala - 1) gt 0.01
  let ramp_us = (1.4m - 1.01m)*1e6
end
let start_us  = enable_us
if ramp_us gt enable_us
  let start_us = ramp_us
end

echo "final reference current (A), enable case and ramp case:" $&finala $&finalb
print enable_us
print ramp_us
print start_us
.endc

.end
