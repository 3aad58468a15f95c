* ---------------------------------------------------------------
* fixture.spice  electrode source and next-stage loads
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Electrode source network
* ---------------------------------------------------------------
* The Norton current itself stays in the deck, so that .control can
* alter its tone. Source impedance, coupling and pad follow the
* receive channel's electrode model.
.subckt source_network norton iin
Rsource norton 0    1meg
Csource norton 0    10p
Ccouple norton iin  100n
Cpad    iin    0    1p
.ends source_network

* ---------------------------------------------------------------
* Digital input pin
* ---------------------------------------------------------------
* The driver's 200 Ohm and the pad's 1 pF. Without the pad capacitance
* the pin nodes carry only gate charge, and the solver stalled on a
* clock edge (timestep too small).
.subckt digital_pin drive pin
Rdrive drive pin 200
Cpad   pin   0   1p
.ends digital_pin

* ---------------------------------------------------------------
* Next-stage input mirror
* ---------------------------------------------------------------
* A long, narrow input device, so the pin sits at 0.36 V to 0.6 V over
* the output current range. The output current is read in vsense.
.subckt mirror_load pin
Vsense pin diode 0
XMload diode diode 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends mirror_load

* ---------------------------------------------------------------
* Tester inputs on the count word
* ---------------------------------------------------------------
.subckt count_loads count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done
C0 count0 0 2p
C1 count1 0 2p
C2 count2 0 2p
C3 count3 0 2p
C4 count4 0 2p
C5 count5 0 2p
C6 count6 0 2p
C7 count7 0 2p
C8 count8 0 2p
C9 count9 0 2p
Cd done   0 2p
.ends count_loads
