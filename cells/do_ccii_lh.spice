* ---------------------------------------------------------------
* do_ccii_lh.spice  low-pass and high-pass conveyor
* ---------------------------------------------------------------
* Terminal equations as in Section II of "A New Current-mode
* Multifunction Filter with High Impedance Outputs Using Minimum Number
* of Passive Elements": Vx = beta Vy, Iz+ = alpha Ix, Iz- = -alpha Ix.
* The x stage runs at 4.5 uA, 1.5 times the 2.17 uA low-pass and high-
* pass peak at slow_cold, where the bias is 0.75 of typical.

.subckt do_ccii_lh y x xs zp zm7 zm1 en enb vbn vbp vcn vcp vdd vss

* ---------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------
* wide nMOS pair in weak inversion, so the tail keeps headroom with y
* at vref-0.15 V at slow_cold
* series cut-off, short channel for a 0.5 V threshold
XMsw_t tsw  en   vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail of 1.5 uA, 4 um per uA on vbn
XMtail tail vbn  tsw  vss sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1    nd1  xs   tail vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2    g    y    tail vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* long pMOS load at the current density of the driver, so the
* systematic offset cancels; l=4u keeps its mismatch small at the input
XM3    nd1  nd1  vdd  vdd sg13_lv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4    g    nd1  vdd  vdd sg13_lv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------
* Miller capacitor from g to x with a 52 kOhm nulling resistor,
* 1 pF for the light load at x. Its current reaches x but not the z copies,
* so it sets the phase error of alpha.
XRz    g    gz   vss rppd w=1u l=200u b=0
XCc    gz   x    cap_cmim w=25.82u l=25.82u

* ---------------------------------------------------------------
* x stage
* ---------------------------------------------------------------
* driver and its two copies at twice the vbp density; the cascodes
* hold all three drains at vdd-0.2 V
XMpsx  psx  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpx   pdx  g    psx  vdd sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMpcx  x    vcp  pdx  vdd sg13_lv_pmos w=36u l=0.5u ng=5 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMncx  x    cgx  ndx  vss sg13_lv_nmos w=18u l=0.5u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* 4.5 uA sink in fingers near the 4 um of the vbn diode
XMnx   ndx  vbn  nsx  vss sg13_lv_nmos w=18u l=2u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMnsx  nsx  en   vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* local gain boost of the sink cascode
XMbx   cgx  ndx  vss  vss sg13_lv_nmos w=4.95u l=1u as=1.683p ad=1.683p ps=10.58u pd=10.58u
XMbpx  cgx  vbp  vdd  vdd sg13_lv_pmos w=9.9u l=8u as=3.366p ad=3.366p ps=20.48u pd=20.48u

* ---------------------------------------------------------------
* z+ stage
* ---------------------------------------------------------------
XMpsp  psp  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpp   pdp  g    psp  vdd sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMpcp  zp   vcp  pdp  vdd sg13_lv_pmos w=36u l=0.5u ng=5 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMncp  zp   cgp  ndp  vss sg13_lv_nmos w=18u l=0.5u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMnp   ndp  vbn  nsp  vss sg13_lv_nmos w=18u l=2u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMnsp  nsp  en   vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp   cgp  ndp  vss  vss sg13_lv_nmos w=4.95u l=1u as=1.683p ad=1.683p ps=10.58u pd=10.58u
XMbpp  cgp  vbp  vdd  vdd sg13_lv_pmos w=9.9u l=8u as=3.366p ad=3.366p ps=20.48u pd=20.48u

* ---------------------------------------------------------------
* z- stage
* ---------------------------------------------------------------
* driver copy into a cascoded diode of eight nMOS units. The units are
* narrow and 6 um long to raise their Vgs, which gives XMncd about 75 mV
* of drain-source voltage at fast_hot. With 4 um/uA units it kept 15 mV
* there and the copy read 1.4% low. The mirror pole is near 12 MHz.
XMpsm  psm  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpm   pdm  g    psm  vdd sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMpcm  nd   vcp  pdm  vdd sg13_lv_pmos w=36u l=0.5u ng=5 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMncd  nd   vcn  ndd  vss sg13_lv_nmos w=18u l=0.5u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMd1   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd2   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd3   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd4   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd5   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd6   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd7   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMd8   ndd  nd   nsd  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMnsd  nsd  en   vss  vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* zm7 leg, seven units
XMc7   zm7  vcn  nd7  vss sg13_lv_nmos w=15.75u l=0.5u ng=4 as=5.355p ad=5.355p ps=32.18u pd=32.18u
XM71   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM72   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM73   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM74   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM75   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM76   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM77   nd7  nd   ns7  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMns7  ns7  en   vss  vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
* zm1 leg, one unit
XMc1   zm1  vcn  nd1m vss sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XM11   nd1m nd   ns1  vss sg13_lv_nmos w=0.8u l=6u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMns1  ns1  en   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* quiescent sources, 7/8 and 1/8 of 4.5 uA
XMps7  ps7  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp7   pd7  vbp  ps7  vdd sg13_lv_pmos w=31.5u l=2u ng=4 as=10.71p ad=10.71p ps=63.68u pd=63.68u
XMpc7  zm7  vcp  pd7  vdd sg13_lv_pmos w=31.5u l=0.5u ng=4 as=10.71p ad=10.71p ps=63.68u pd=63.68u
XMps1  ps1  enb  vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1   pd1  vbp  ps1  vdd sg13_lv_pmos w=4.5u l=2u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMpc1  zm1  vcp  pd1  vdd sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* ---------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------
* every column above has its own series switch on en or enb
XMoffg g    en   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffl nd1  en   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffd nd   enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffx cgx  enb  vss  vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp cgp  enb  vss  vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends do_ccii_lh
