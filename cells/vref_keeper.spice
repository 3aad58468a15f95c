* ---------------------------------------------------------------
* vref_keeper.spice  vref divider, keepers and input precharge
* ---------------------------------------------------------------
.subckt vref_keeper en enb vref sum nodea nodeb vdd vss

* ---------------------------------------------------------------
* vref divider
* ---------------------------------------------------------------
* Fifteen equal subthreshold diodes give vref = 7/15 vdd at any corner.
* Each sits in its own n-well with bulk on source so that every step
* is equal. W/L = 25 sets about 20 pA at slow_cold, 0.7 nA at tt and
* 25 nA at fast_hot, half of the first cut's, for the power-down
* current. With 0.4 pA at slow_cold (W/L = 0.5) vref was held by
* leakage and no operating point of the macro converged.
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
* Hold buffer, a replica of the summer's follower
* ---------------------------------------------------------------
* A copy of the summer's y-to-x follower, closed onto hold with vref on
* its y input: the same pair and load, and a pMOS driver near the
* summer's driver-to-pair density ratio. It runs on 1/200 (fast_hot) to
* 1/60000 (slow_cold) of the summer's current, so its devices sit nearer
* vdd than the summer's and the two offsets agree only within a few mV.
* Its second gain stage takes the pA leakage of the held nodes. The
* single-stage follower before it sat 10 mV high at slow_cold, where
* that leakage was a third of its tail current. It runs only while en
* is low.
* bias, a third of the divider current from one finger of its top diode
XMB1  nd    r14  vdd  vdd  sg13_lv_pmos w=4.17u l=0.5u as=1.42p ad=1.42p ps=9.02u pd=9.02u
XMBS  nd    en   vss  vss  sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMND  nd    nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail from the bias diode, long to curb the drain-induced rise
XMHT  htail nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair and load as XM1 to XM4 of do_ccii_s
* The 0 V source is the loop probe that keeper_loop opens.
Vhold_probe hold hold_fb 0
XMH1  hd1   hold_fb htail vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMH2  hg    vref htail vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMH3  hd1   hd1  vdd  vdd  sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMH4  hg    hd1  vdd  vdd  sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* driver in 9 um fingers as XMpx, at 4 times the pair current, which
* keeps its current density near the summer's. At 8 times (four fingers
* and four sinks) the loop had 49 deg at fast_hot.
XMHO  hold  hg   vdd  vdd  sg13_lv_pmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMHS1 hold  nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHS2 hold  nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Driver off while en is high, long so that its leakage stays far below
* the pair current at fast_hot. hold then drifts to the sinks' leakage
* level (30 mV at fast_hot), where the nMOS keepers leak about 1 nA
* from each of A and B. Parking hold on vref instead moved vref by
* 20 mV.
XMHC  hg    enb  vdd  vdd  sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 15 pF on the driver's gate, not a Miller capacitor, sets the dominant
* pole at fast_hot. The next is at hold, where the source's 1 MOhm meets
* about 110 pF of sum, A and B. With 10 pF the loop had 64 deg at
* fast_hot, and 25 pF cost slow_cold, where the coupling capacitor is
* the load and this gate gives the second pole. Without the capacitor
* a tone at sum swung hg by 0.25 V, so the driver drew 166 nA on
* average. A Miller capacitor would pass the tone to hg as well.
XCHG  hg    vdd  cap_cmim w=100u l=100u
* Without a capacitor of its own on hold, keeper_powerup stalled with
* timestep too small at fast_hot.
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
XCF   vdd  busy cap_cmim w=16u l=16u
XCFB  busyb vss cap_cmim w=8u l=8u
XMFI1 busyb busy vdd vdd  sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFI2 busyb busy vss vss  sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFL  busy busyb vss vss  sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFE  busy en    vss vss  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* run = busy and not en
XMG1  runb busy vdd vdd   sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2  runb enb  vdd vdd   sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG3  runb busy ng3 vss   sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG4  ng3  enb  vss vss   sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG5  run  runb vdd vdd   sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG6  run  runb vss vss   sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* regulator bias, about 0.2 uA while running
XMPB  pbias runb vdd vdd  sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB  pbias pbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loop probe, as on the hold buffer
Vpre_probe sum sum_fb 0

* Error amplifier. The sum-side pair is 4/3 wider, so the regulator
* stops about 10 mV below vref and the keeper never fights it.
XMT   ntail pbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA   gate  vref ntail vss sg13_lv_nmos w=3u l=1u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMS   nmir  sum_fb ntail vss sg13_lv_nmos w=4u l=1u ng=4 as=0.85p ad=0.68p ps=6.7u pd=5.36u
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
