bias_gen start-up from an enable step, a slow supply ramp and supply dips
* ---------------------------------------------------------------
* bias_start.sp  bias_gen start-up time, enable, ramp and dips
* ---------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Event times
* ---------------------------------------------------------------
.param t_ramp_end = 1.01m
.param t_dip      = 300u
.param t_edge     = 100n
.param t_dip_end  = {t_dip + 10u + 2*t_edge}
.param t_stop     = 1.4m
.param t_late     = 1.35m
.csparam ramp_end = {t_ramp_end}
.csparam dip_end  = {t_dip_end}
.csparam late     = {t_late}
.csparam stop     = {t_stop}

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
Vddb   vddb 0 pwl(0 0 10u 0 {t_ramp_end} {vdd})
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
* Enable pin of the dip cases, high from 20 us
* ---------------------------------------------------------------
Venp   ensp 0 pulse(0 {vdd} 20u 5n 5n 10 20)
Renp   ensp enp 200

* ---------------------------------------------------------------
* Case C: supply dip to 0.85 V for 10 us, en high
* ---------------------------------------------------------------
Vddc   vddc 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + t_edge} 0.85
+                {t_dip_end - t_edge} 0.85 {t_dip_end} {vdd})
* en as the macro's enable buffers pass it, on the dipping supply
XIPC   enbc_ enp  vddc vddc sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XINC   enbc_ enp  0    0    sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAPC   enc_  enbc_ vddc vddc sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XANC   enc_  enbc_ 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xbgc   enc_ enbc_ vbnc vbpc vcnc vcpc vddc 0 bias_gen

Xlpc   lpc enc_ enbc_ vbpc vcpc vddc 0 iq_source iq=3.6
Xhpc   hpc enc_ enbc_ vbpc vcpc vddc 0 iq_source iq=3.6
Xbpc   bpc enc_ enbc_ vbpc vcpc vddc 0 iq_source iq=2
Xbrc   brc enc_ enbc_ vbpc vcpc vddc 0 iq_source iq=2
XLLC   lpc lpc 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLHC   hpc hpc 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBC   bpc bpc 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRC   brc brc 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XGPC   vddc vbpc vddc vddc sg13_lv_pmos w=600u l=2u   ng=75  as=102p ad=102p ps=1.25m pd=1.25m
XGNC   0    vbnc 0    0    sg13_lv_nmos w=700u l=2u   ng=175 as=119p ad=119p ps=1.52m pd=1.52m
XGQC   vddc vcpc vddc vddc sg13_lv_pmos w=400u l=0.5u ng=50  as=68p  ad=68p  ps=0.83m pd=0.83m
XGCC   0    vcnc 0    0    sg13_lv_nmos w=400u l=0.5u ng=100 as=68p  ad=68p  ps=0.87m pd=0.87m

XMRC   nmc vbnc 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmonc  nlc nmc 0
XMLC   nlc nlc vddc vddc sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Case D: supply dip to 0 V for 10 us, en high
* ---------------------------------------------------------------
Vddd   vddd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + t_edge} 0
+                {t_dip_end - t_edge} 0 {t_dip_end} {vdd})
* en as the macro's enable buffers pass it, on the dipping supply
XIPD   enbd_ enp  vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XIND   enbd_ enp  0    0    sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XAPD   end_  enbd_ vddd vddd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XAND   end_  enbd_ 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xbgd   end_ enbd_ vbnd vbpd vcnd vcpd vddd 0 bias_gen

Xlpd   lpd end_ enbd_ vbpd vcpd vddd 0 iq_source iq=3.6
Xhpd   hpd end_ enbd_ vbpd vcpd vddd 0 iq_source iq=3.6
Xbpd   bpd end_ enbd_ vbpd vcpd vddd 0 iq_source iq=2
Xbrd   brd end_ enbd_ vbpd vcpd vddd 0 iq_source iq=2
XLLD   lpd lpd 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLHD   hpd hpd 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBD   bpd bpd 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLRD   brd brd 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XGPD   vddd vbpd vddd vddd sg13_lv_pmos w=600u l=2u   ng=75  as=102p ad=102p ps=1.25m pd=1.25m
XGND   0    vbnd 0    0    sg13_lv_nmos w=700u l=2u   ng=175 as=119p ad=119p ps=1.52m pd=1.52m
XGQD   vddd vcpd vddd vddd sg13_lv_pmos w=400u l=0.5u ng=50  as=68p  ad=68p  ps=0.83m pd=0.83m
XGCD   0    vcnd 0    0    sg13_lv_nmos w=400u l=0.5u ng=100 as=68p  ad=68p  ps=0.87m pd=0.87m

XMRD   nmd vbnd 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmond  nld nmd 0
XMLD   nld nld vddd vddd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Run
* ---------------------------------------------------------------
.control
save i(vmona) i(vmonb) i(vmonc) i(vmond) v(ena) v(vdda)
tran 20n $&stop 0 50n

* waveforms and event times for the post script
wrdata bias_start.dat i(vmona) i(vmonb) i(vmonc) i(vmond) v(ena) v(vdda)
print ramp_end dip_end late stop > bias_times.txt
.endc

.end
