* ---------------------------------------------------------------
* do_ccii.spice  class-A dual-output current conveyor
* ---------------------------------------------------------------
* Terminal equations as in Section II of "A New Current-mode
* Multifunction Filter with High Impedance Outputs Using Minimum Number
* of Passive Elements": Vx = beta Vy, Iz+ = alpha Ix, Iz- = -alpha Ix.

.subckt do_ccii y x xs zp zm7 zm1 en enb vbn vbp vcn vcp vdd vss
+ ix=3.6 itail=1.5 cc=2

* widths in metres from the currents in uA; fingers near the 4 um
* (nMOS) and 8 um (pMOS) of the bias diodes, because the kit's current
* per micron changes with finger width
.param wt   = {4e-6*itail}
.param nt   = {max(1, floor(itail+0.5))}
.param wpr  = {8e-6*itail}
.param wld  = {4e-6*itail}
.param wsn  = {4e-6*ix}
.param nx   = {max(1, floor(ix+0.5))}
.param wdr  = {4e-6*ix}
.param ndr  = {max(1, floor(ix/2+0.5))}
.param wcp  = {8e-6*ix}
.param wcn  = {4e-6*ix}
.param wmu  = {0.5e-6*ix}
.param wp7  = {7e-6*ix}
.param np7  = {max(1, floor(7*ix/8+0.5))}
.param wpu  = {1e-6*ix}
.param wbn  = {1.1e-6*ix}
.param wbp  = {2.2e-6*ix}
.param wc   = {sqrt(cc*1e-12/1.5e-3)}
.param rzsq = 200
.param rzl  = {rzsq*1e-6}
.param sd   = 0.34e-6

* ---------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------
* wide nMOS pair in weak inversion, so the tail keeps headroom with y
* at vref-0.15 V at slow_cold
XMsw_t tsw  en   vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtail tail vbn  tsw vss sg13_lv_nmos w={wt} l=2u ng={nt} as={wt*sd} ad={wt*sd} ps={2*(wt+sd)} pd={2*(wt+sd)}
XM1    nd1  xs   tail vss sg13_lv_nmos w={wpr} l=2u ng={nt} as={wpr*sd} ad={wpr*sd} ps={2*(wpr+sd)} pd={2*(wpr+sd)}
XM2    g    y    tail vss sg13_lv_nmos w={wpr} l=2u ng={nt} as={wpr*sd} ad={wpr*sd} ps={2*(wpr+sd)} pd={2*(wpr+sd)}

* long pMOS load at the current density of the driver, so the
* systematic offset cancels; l=4u keeps its mismatch small at the input
XM3    nd1  nd1  vdd  vdd sg13_lv_pmos w={wld} l=4u as={wld*sd} ad={wld*sd} ps={2*(wld+sd)} pd={2*(wld+sd)}
XM4    g    nd1  vdd  vdd sg13_lv_pmos w={wld} l=4u as={wld*sd} ad={wld*sd} ps={2*(wld+sd)} pd={2*(wld+sd)}

* ---------------------------------------------------------------
* Compensation
* ---------------------------------------------------------------
* Miller capacitor from g to x with a 52 kOhm nulling resistor. The
* capacitor current reaches x but not the z copies, so cc sets the
* phase error of alpha (about 6 mrad per pF at 50 kHz).
XRz    g    gz   vss rppd w=1u l={rzl} b=0
XCc    gz   x    cap_cmim w={wc} l={wc}

* ---------------------------------------------------------------
* x stage
* ---------------------------------------------------------------
* driver and its two copies at twice the vbp density, W/L sized for
* alpha matching; the cascodes hold all three drains at vdd-0.2 V
XMpsx  psx  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpx   pdx  g    psx  vdd sg13_lv_pmos w={wdr} l=2u ng={ndr} as={wdr*sd} ad={wdr*sd} ps={2*(wdr+sd)} pd={2*(wdr+sd)}
XMpcx  x    vcp  pdx  vdd sg13_lv_pmos w={wcp} l=0.5u ng={nx} as={wcp*sd} ad={wcp*sd} ps={2*(wcp+sd)} pd={2*(wcp+sd)}
XMncx  x    cgx  ndx  vss sg13_lv_nmos w={wcn} l=0.5u ng={nx} as={wcn*sd} ad={wcn*sd} ps={2*(wcn+sd)} pd={2*(wcn+sd)}
XMnx   ndx  vbn  nsx  vss sg13_lv_nmos w={wsn} l=2u ng={nx} as={wsn*sd} ad={wsn*sd} ps={2*(wsn+sd)} pd={2*(wsn+sd)}
XMnsx  nsx  en   vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbx   cgx  ndx  vss  vss sg13_lv_nmos w={wbn} l=1u as={wbn*sd} ad={wbn*sd} ps={2*(wbn+sd)} pd={2*(wbn+sd)}
XMbpx  cgx  vbp  vdd  vdd sg13_lv_pmos w={wbp} l=8u as={wbp*sd} ad={wbp*sd} ps={2*(wbp+sd)} pd={2*(wbp+sd)}

* ---------------------------------------------------------------
* z+ stage
* ---------------------------------------------------------------
XMpsp  psp  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpp   pdp  g    psp  vdd sg13_lv_pmos w={wdr} l=2u ng={ndr} as={wdr*sd} ad={wdr*sd} ps={2*(wdr+sd)} pd={2*(wdr+sd)}
XMpcp  zp   vcp  pdp  vdd sg13_lv_pmos w={wcp} l=0.5u ng={nx} as={wcp*sd} ad={wcp*sd} ps={2*(wcp+sd)} pd={2*(wcp+sd)}
XMncp  zp   cgp  ndp  vss sg13_lv_nmos w={wcn} l=0.5u ng={nx} as={wcn*sd} ad={wcn*sd} ps={2*(wcn+sd)} pd={2*(wcn+sd)}
XMnp   ndp  vbn  nsp  vss sg13_lv_nmos w={wsn} l=2u ng={nx} as={wsn*sd} ad={wsn*sd} ps={2*(wsn+sd)} pd={2*(wsn+sd)}
XMnsp  nsp  en   vss  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbp   cgp  ndp  vss  vss sg13_lv_nmos w={wbn} l=1u as={wbn*sd} ad={wbn*sd} ps={2*(wbn+sd)} pd={2*(wbn+sd)}
XMbpp  cgp  vbp  vdd  vdd sg13_lv_pmos w={wbp} l=8u as={wbp*sd} ad={wbp*sd} ps={2*(wbp+sd)} pd={2*(wbp+sd)}

* ---------------------------------------------------------------
* z- stage
* ---------------------------------------------------------------
* driver copy into a cascoded diode of eight nMOS units; 4 um units
* trade mirror matching against the mirror pole (above 20 MHz)
XMpsm  psm  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpm   pdm  g    psm  vdd sg13_lv_pmos w={wdr} l=2u ng={ndr} as={wdr*sd} ad={wdr*sd} ps={2*(wdr+sd)} pd={2*(wdr+sd)}
XMpcm  nd   vcp  pdm  vdd sg13_lv_pmos w={wcp} l=0.5u ng={nx} as={wcp*sd} ad={wcp*sd} ps={2*(wcp+sd)} pd={2*(wcp+sd)}
XMncd  nd   vcn  ndd  vss sg13_lv_nmos w={wcn} l=0.5u ng={nx} as={wcn*sd} ad={wcn*sd} ps={2*(wcn+sd)} pd={2*(wcn+sd)}
XMd1   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd2   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd3   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd4   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd5   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd6   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd7   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMd8   ndd  nd   nsd  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMnsd  nsd  en   vss  vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* zm7 leg, seven units
XMc7   zm7  vcn  nd7  vss sg13_lv_nmos w={7*wcn/8} l=0.5u ng={np7} as={7*wcn/8*sd} ad={7*wcn/8*sd} ps={2*(7*wcn/8+sd)} pd={2*(7*wcn/8+sd)}
XM71   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM72   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM73   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM74   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM75   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM76   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XM77   nd7  nd   ns7  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMns7  ns7  en   vss  vss sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* zm1 leg, one unit
XMc1   zm1  vcn  nd1m vss sg13_lv_nmos w={wcn/8} l=0.5u as={wcn/8*sd} ad={wcn/8*sd} ps={2*(wcn/8+sd)} pd={2*(wcn/8+sd)}
XM11   nd1m nd   ns1  vss sg13_lv_nmos w={wmu} l=4u as={wmu*sd} ad={wmu*sd} ps={2*(wmu+sd)} pd={2*(wmu+sd)}
XMns1  ns1  en   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* quiescent sources, 7/8 and 1/8 of ix
XMps7  ps7  enb  vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp7   pd7  vbp  ps7  vdd sg13_lv_pmos w={wp7} l=2u ng={np7} as={wp7*sd} ad={wp7*sd} ps={2*(wp7+sd)} pd={2*(wp7+sd)}
XMpc7  zm7  vcp  pd7  vdd sg13_lv_pmos w={wp7} l=0.5u ng={np7} as={wp7*sd} ad={wp7*sd} ps={2*(wp7+sd)} pd={2*(wp7+sd)}
XMps1  ps1  enb  vdd  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1   pd1  vbp  ps1  vdd sg13_lv_pmos w={wpu} l=2u as={wpu*sd} ad={wpu*sd} ps={2*(wpu+sd)} pd={2*(wpu+sd)}
XMpc1  zm1  vcp  pd1  vdd sg13_lv_pmos w={wpu} l=0.5u as={wpu*sd} ad={wpu*sd} ps={2*(wpu+sd)} pd={2*(wpu+sd)}

* ---------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------
* every column above has its own series switch on en or enb
XMoffg g    en   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffl nd1  en   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffd nd   enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffx cgx  enb  vss  vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp cgp  enb  vss  vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends do_ccii
