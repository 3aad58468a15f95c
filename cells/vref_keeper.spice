* ---------------------------------------------------------------
* vref_keeper.spice  vref divider, keepers and input precharge
* ---------------------------------------------------------------
.subckt vref_keeper en enb vref sum nodea nodeb vdd vss

* ---------------------------------------------------------------
* vref divider
* ---------------------------------------------------------------
* Fifteen equal subthreshold diodes give vref = 7/15 vdd at any corner.
* Each sits in its own n-well with bulk on source so that every step
* is equal. W/L = 25 sets about 16 pA at slow_cold, 0.45 nA at tt and
* 15 nA at fast_hot (make keeper-powerdown), half of the first cut's,
* for the power-down current. With 0.4 pA at slow_cold (W/L = 0.5) vref
* was held by leakage and no operating point of the macro converged.
XMR15  r14   r14   vdd   vdd   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR14  r13   r13   r14   r14   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR13  r12   r12   r13   r13   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR12  r11   r11   r12   r12   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR11  r10   r10   r11   r11   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR10  r9    r9    r10   r10   sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR9   r8    r8    r9    r9    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR8   vref  vref  r8    r8    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR7   r6    r6    vref  vref  sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR6   r5    r5    r6    r6    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR5   r4    r4    r5    r5    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR4   r3    r3    r4    r4    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR3   r2    r2    r3    r3    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR2   r1    r1    r2    r2    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u
XMR1   vss   vss   r1    r1    sg13_lv_pmos w=12.5u l=0.5u ng=3 as=1.53p ad=1.53p ps=10.2u pd=10.2u

* The 20 pF bypass is split in the divider ratio, so vref takes its
* level with the supply instead of charging from picoamperes.
XCRL  vref vss  cap_cmim w=84u l=84u
XCRH  vdd  vref cap_cmim w=79u l=79u

* ---------------------------------------------------------------
* Hold buffer
* ---------------------------------------------------------------
* Unity-gain follower of vref on a separate line, so the electrode
* current that reaches sum while en is low never lands on vref or its
* bypass. Its tail is about the divider current and never turns off.
* A third of it left hold 19 mV high at slow_cold under the leakage of
* the held nodes. An open-loop class-AB buffer was tried first and held
* 65 mV high, because its n and p gate voltages do not cancel at
* picoamperes.
* The tail reference is one finger of the top diode, a third of the
* divider current, and the sink copies it three times. A full copy in
* the reference drew 5 nA more at fast_hot with en low.
XMB1  nd    r14  vdd  vdd  sg13_lv_pmos w=4.17u l=0.5u as=1.42p ad=1.42p ps=9.02u pd=9.02u
XMND  nd    nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long sink to curb the drain-induced current rise of this kit
XMHT  htail nd   vss  vss  sg13_lv_nmos w=6u l=8u ng=3 as=1.44p ad=1.44p ps=9.4u pd=9.4u
* large pair and long mirror for a few mV of offset in weak inversion.
* The output-side device is twice as wide because the output pMOS, at
* 0.4 V more drain voltage than its diode, carries about twice the
* diode's current in this kit. Equal devices held hold 23 mV high.
XMHP  hm    vref htail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHN  hold  hold htail vss sg13_lv_nmos w=8u l=4u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMHD  hm    hm   vdd  vdd  sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHO  hold  hm   vdd  vdd  sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCHL  hold  vss  cap_cmim w=27u l=27u

* ---------------------------------------------------------------
* Keepers, closed while en is low
* ---------------------------------------------------------------
XMKS1 sum   enb hold vss  sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKS2 sum   en  hold vdd  sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKA1 nodea enb hold vss  sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMKA2 nodea en  hold vdd  sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMKB1 nodeb enb hold vss  sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMKB2 nodeb en  hold vdd  sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Precharge of sum after supply-up
* ---------------------------------------------------------------
* busy is lifted with the supply through XCF. The regulator then
* sources into sum until its current falls to a few nA, busy drops,
* the bias stops and busy latches low. A rising en also ends it.
* The devices on busy and the bias mirror are long because they sit
* off with en low. At l = 0.5u and 2u they leaked 3.7 nA more at
* fast_hot, and the precharge took 380 ms there instead of 412 ms.
XCF   vdd  busy cap_cmim w=16u l=16u
XCFB  busyb vss cap_cmim w=8u l=8u
XMFI1 busyb busy vdd vdd  sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFI2 busyb busy vss vss  sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFL  busy busyb vss vss  sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFE  busy en    vss vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* run = busy and not en
XMG1  runb busy vdd vdd   sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2  runb enb  vdd vdd   sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG3  runb busy ng3 vss   sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG4  ng3  enb  vss vss   sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG5  run  runb vdd vdd   sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG6  run  runb vss vss   sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* regulator bias, about 0.2 uA while running
XMPB  pbias runb vdd vdd  sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB  pbias pbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Error amplifier. The sum-side pair is 4/3 wider, so the regulator
* stops about 10 mV below vref and the keeper never fights it.
XMT   ntail pbias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA   gate  vref ntail vss sg13_lv_nmos w=3u l=1u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMS   nmir  sum  ntail vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.68p ps=6.7u pd=5.36u
XMLD  nmir  nmir vdd vdd  sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLM  gate  nmir vdd vdd  sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGC  gate  run  vdd vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output into sum and its replica into busy against a few-nA sink
* The replica is four times the output, so busy drops near 5 nA of
* output current. Its cascode limits it to about 0.2 uA, so the latch
* pull-down wins at once.
XMO   sum  gate vdd vdd   sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOR  nrep gate vdd vdd   sg13_lv_pmos w=2u l=0.5u ng=4 as=0.51p ad=0.51p ps=4.08u pd=4.08u
XMORC busy vss  nrep vdd  sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMOS  busy pbias vss vss  sg13_lv_nmos w=0.15u l=13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends vref_keeper
