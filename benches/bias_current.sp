bias_gen reference current through a cascoded vbp copy
* ---------------------------------------------------------------
* bias_current.sp  bias_gen reference current, enabled
* ---------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, enable and bias cell
* ---------------------------------------------------------------
Vdd    vdd 0 {vdd}
Ven    ens 0 pulse(0 {vdd} 5u 5n 5n 1 2)
Ren    ens en 200
Cen    en  0  1p
XIP    enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN    enb en 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbias  en enb vbn vbp vcn vcp vdd 0 bias_gen

* ---------------------------------------------------------------
* Lines loaded with the rest of the macro
* ---------------------------------------------------------------
XGP    vdd vbp vdd vdd sg13_lv_pmos w=600u l=2u   ng=75  as=102p ad=102p ps=1.25m pd=1.25m
XGN    0   vbn 0   0   sg13_lv_nmos w=700u l=2u   ng=175 as=119p ad=119p ps=1.52m pd=1.52m
XGQ    vdd vcp vdd vdd sg13_lv_pmos w=400u l=0.5u ng=50  as=68p  ad=68p  ps=0.83m pd=0.83m
XGC    0   vcn 0   0   sg13_lv_nmos w=400u l=0.5u ng=100 as=68p  ad=68p  ps=0.87m pd=0.87m

* ---------------------------------------------------------------
* Cascoded vbp copy into an output mirror
* ---------------------------------------------------------------
XMC    np  vbp vdd vdd sg13_lv_pmos w=8u l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCC   out vcp np  vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vmon   out diode 0
XML    diode diode 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Run and measure
* ---------------------------------------------------------------
.control
save i(vmon) v(en)
tran 20n 100u 0 50n
meas tran iref avg i(vmon) from=80u to=100u
let ref_ua = iref*1e6
print ref_ua
.endc

.end
