* HUSK squaring buffer: AC-coupled starved NAND with replica bias, inverter to XC
.subckt husk_squarer VDD VSS XP XCEN RECV PBIAS XC

* mode: OSC couples the input, closes its self-bias and starves the NAND
* The input stays self-biased while XCEN is low, since the NAND's XCEN input already holds XC
* low. Held at VSS instead, the coupling capacitor would load XP on a host's first edge with EN
* high and halve the bootstrap's lift there.
Xosc_n OSC RECV VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xosc_p OSC RECV VDD VDD sg13_lv_pmos w=1u l=0.13u

* input coupling, about 0.5 pF MIM, and receive-mode bypass
Xcc XP SQIN cap_cmim w=18u l=18u
Xbp_n XP RECV SQIN VSS sg13_lv_nmos w=2u l=0.13u
Xbp_p XP OSC SQIN VDD sg13_lv_pmos w=4u l=0.13u

* replica of the starved NAND at half size, input tied to output, gives the trip point
Xrep_src rs PBIAS VDD VDD sg13_lv_pmos w=2u l=2u             ; 1 unit, about 0.5 uA
Xrep_pa VREF VREF rs VDD sg13_lv_pmos w=1u l=0.13u
Xrep_pb VREF VDD rs VDD sg13_lv_pmos w=1u l=0.13u
Xrep_na VREF VREF rn VSS sg13_lv_nmos w=1u l=0.13u
Xrep_nb rn VDD VSS VSS sg13_lv_nmos w=1u l=0.13u

* self-bias through about 2 MOhm, corner near 160 kHz with the 0.5 pF
Xrb1 VREF rb1 VSS rhigh w=0.5u l=184u
Xrb2 rb1 rb2 VSS rhigh w=0.5u l=184u
Xrb3 rb2 rb3 VSS rhigh w=0.5u l=184u
Xrb4 rb3 RBO VSS rhigh w=0.5u l=184u
Xrb_n RBO OSC SQIN VSS sg13_lv_nmos w=0.5u l=0.13u
Xrb_p RBO RECV SQIN VDD sg13_lv_pmos w=0.5u l=0.13u

* starved NAND (SQIN, XCEN), starving bypassed in receive mode
Xnd_src1 vs PBIAS VDD VDD sg13_lv_pmos w=2u l=2u             ; 2 units, about 1 uA
Xnd_src2 vs PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
Xnd_byp vs OSC VDD VDD sg13_lv_pmos w=4u l=0.13u              ; full drive for 20 MHz receive
Xnd_pa NDO SQIN vs VDD sg13_lv_pmos w=2u l=0.13u
Xnd_pb NDO XCEN vs VDD sg13_lv_pmos w=2u l=0.13u
Xnd_na NDO SQIN nd1 VSS sg13_lv_nmos w=2u l=0.13u
Xnd_nb nd1 XCEN VSS VSS sg13_lv_nmos w=2u l=0.13u

* output inverter to XC
Xout_n XC NDO VSS VSS sg13_lv_nmos w=1u l=0.13u
Xout_p XC NDO VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends husk_squarer
