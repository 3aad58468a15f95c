* ---------------------------------------------------------------
* iq_source.spice  cascoded pMOS quiescent current source
* ---------------------------------------------------------------
.subckt iq_source out en enb vbp vcp vdd vss iq=3.6

* source and cascode, 8 um per uA on vbp
* Fingers stay near the 8 um of the vbp diode because a wider single
* finger carries up to 5 % less current per micron in this kit.
XMP   np   vbp  vdd  vdd  sg13_lv_pmos w={8u*iq} l=2u   ng={ceil(iq)} as={2.72p*iq} ad={2.72p*iq} ps={16u*iq+0.68u*ceil(iq)} pd={16u*iq+0.68u*ceil(iq)}
XMPC  out  vcp  nr   vdd  sg13_lv_pmos w={8u*iq} l=0.5u ng={ceil(iq)} as={2.72p*iq} ad={2.72p*iq} ps={16u*iq+0.68u*ceil(iq)} pd={16u*iq+0.68u*ceil(iq)}

* The switch sits between source and cascode, where a pMOS on enb sees a
* full gate drive and its small drop leaves the source in saturation.
XMS   nr   enb  np   vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends iq_source
