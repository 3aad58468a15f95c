* ---------------------------------------------------------------
* vref_keeper.spice  vref divider, keepers and input precharge
* ---------------------------------------------------------------
.subckt vref_keeper en enb vref sum nodea nodeb vdd vss

* ---------------------------------------------------------------
* vref divider
* ---------------------------------------------------------------
* Fifteen equal subthreshold diodes give vref = 7/15 vdd at any corner.
* Each sits in its own n-well with bulk on source so that every step
* is equal.
XMR15  r14   r14   vdd   vdd   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR14  r13   r13   r14   r14   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR13  r12   r12   r13   r13   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR12  r11   r11   r12   r12   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR11  r10   r10   r11   r11   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR10  r9    r9    r10   r10   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR9   r8    r8    r9    r9    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR8   vref  vref  r8    r8    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR7   r6    r6    vref  vref  sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR6   r5    r5    r6    r6    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR5   r4    r4    r5    r5    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR4   r3    r3    r4    r4    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3   r2    r2    r3    r3    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2   r1    r1    r2    r2    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1   vss   vss   r1    r1    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The 20 pF bypass is split in the divider ratio, so vref takes its
* level with the supply instead of charging from picoamperes.
XCRL  vref vss  cap_cmim w=84u l=84u
XCRH  vdd  vref cap_cmim w=79u l=79u

* ---------------------------------------------------------------
* Hold divider, matched to the vref divider
* ---------------------------------------------------------------
XMH15  h14   h14   vdd   vdd   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH14  h13   h13   h14   h14   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH13  h12   h12   h13   h13   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH12  h11   h11   h12   h12   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH11  h10   h10   h11   h11   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH10  h9    h9    h10   h10   sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH9   h8    h8    h9    h9    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH8   htap  htap  h8    h8    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH7   h6    h6    htap  htap  sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH6   h5    h5    h6    h6    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH5   h4    h4    h5    h5    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH4   h3    h3    h4    h4    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH3   h2    h2    h3    h3    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH2   h1    h1    h2    h2    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1   vss   vss   h1    h1    sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCHL  htap vss  cap_cmim w=27u l=27u
XCHH  vdd  htap cap_cmim w=25u l=25u

* ---------------------------------------------------------------
* Hold buffer, class AB at twice the divider current
* ---------------------------------------------------------------
XMB1  na   h14  vdd  vdd  sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMB2  nd   h14  vdd  vdd  sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMND  nd   nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long sink to curb the drain-induced current rise of this kit
XMB3  nb   nd   vss  vss  sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ1  vss  htap na   na   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2  vdd  htap nb   vss  sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XMQ3 is three fingers to cancel the n/p Vgs offset of the loop
XMQ3  vdd  na   hold vss  sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMQ4  vss  nb   hold hold sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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

* Error amplifier. The sum-side pair is 4/3 wider, so the regulator
* stops about 10 mV below htap and the keeper never fights it.
XMT   ntail pbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA   gate  htap ntail vss sg13_lv_nmos w=3u l=1u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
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
