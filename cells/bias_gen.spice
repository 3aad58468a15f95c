* ---------------------------------------------------------------
* bias_gen.spice  beta-multiplier bias with start-up
* ---------------------------------------------------------------
.subckt bias_gen en enb vbn vbp vcn vcp vdd vss

* ---------------------------------------------------------------
* Core
* ---------------------------------------------------------------
* vbp diode, 1 uA
XMP1  vbp  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMS1  vbp  en   nd2  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* eight 4 um fingers against XMN1, so the narrow-width shift cancels
XMN2  nd2  ng   ns2  vss  sg13_lv_nmos w=32u  l=2u ng=8 as=7.28p  ad=6.08p  ps=45.64u pd=35.04u
* set so that a cascoded vbp copy gives 1.00 uA at tt
XR1   ns2  vss  vss  rppd w=1u l=26.4u b=10

XMP2  nd1  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMS2  nd1  en   ng   vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1  ng   ng   vss  vss  sg13_lv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------
* kick is cleared by enb and set once the core mirrors current into it.
* A supply dip with en high re-arms it, because kick follows the supply
* down through the drain junction of XMSC, so the injector fires again
* when the supply returns. A 10 us dip to 0 V or to 0.85 V recovers
* within about 5 us.
XMSE  sup  enb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSI  ng   kick sup  vdd  sg13_lv_pmos w=0.5u l=1u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSC  kick vbp  vdd  vdd  sg13_lv_pmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSR  kick enb  vss  vss  sg13_lv_nmos w=0.5u l=1u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCK   kick vss  cap_cmim w=8u l=8u

* ---------------------------------------------------------------
* Cascode lines
* ---------------------------------------------------------------
* vcn: cascode Vgs plus a 0.2 V drop
XMP5  nq5  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS5  nq5  en   vcn  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5  vcn  vcn  nc5  vss  sg13_lv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR5   nc5  vss  vss  rppd w=1u l=69u b=10

* vcp: 0.2 V drop plus a cascode Vsg
XR3   vdd  nc3  vss  rppd w=1u l=69u b=10
XMP3  vcp  vcp  nc3  vdd  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS3  vcp  en   nd3  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3C nd3  vcn  ne3  vss  sg13_lv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3  ne3  ng   vss  vss  sg13_lv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------
* vbn line
* ---------------------------------------------------------------
XMP4  np4  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4C nq4  vcp  np4  vdd  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4  nq4  en   vbn  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4  vbn  vbn  vss  vss  sg13_lv_nmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------
XMU1  vbp  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU3  vcp  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1  ng   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4  vbn  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD5  vcn  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_gen
