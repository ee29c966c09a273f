* HUSK Pierce amplifier: current-starved inverter with binary trim
.subckt husk_amp VDD VSS XP XO PAMP EN TRIM0 TRIM1 TRIM2 REST

* mode and trim decode
Xen_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xen_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsel0_na SEL0B EN s0 VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel0_nb s0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel0_pa SEL0B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsel0_pb SEL0B TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsel1_na SEL1B EN s1 VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel1_nb s1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel1_pa SEL1B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsel1_pb SEL1B TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsel2_na SEL2B EN s2 VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel2_nb s2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsel2_pa SEL2B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xsel2_pb SEL2B TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* current DAC, unit = bias mirror device (w=2u l=2u)
* One instance a unit, so that the layout can interleave the legs and each unit draws its own
* mismatch.
Xdac_off_u1 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u   ; offset leg I0, 8 units, about 4 uA at tt
Xdac_off_u2 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u3 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u4 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u5 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u6 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u7 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_off_u8 d_off PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_1x_u1 d_1x PAMP VDD VDD sg13_lv_pmos w=2u l=2u   ; 1x leg Ilsb, 3 units, about 1.5 uA
Xdac_1x_u2 d_1x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_1x_u3 d_1x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_2x_u1 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u   ; 2x leg, 6 units
Xdac_2x_u2 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_2x_u3 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_2x_u4 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_2x_u5 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_2x_u6 d_2x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u1 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u   ; 4x leg, 12 units
Xdac_4x_u2 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u3 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u4 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u5 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u6 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u7 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u8 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u9 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u10 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u11 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xdac_4x_u12 d_4x PAMP VDD VDD sg13_lv_pmos w=2u l=2u
Xsw_off VRAIL ENB d_off VDD sg13_lv_pmos w=1u l=0.13u
Xsw_1x VRAIL SEL0B d_1x VDD sg13_lv_pmos w=1u l=0.13u
Xsw_2x VRAIL SEL1B d_2x VDD sg13_lv_pmos w=1u l=0.13u
Xsw_4x VRAIL SEL2B d_4x VDD sg13_lv_pmos w=1u l=0.13u

* rail bypass, 17 pF: at least 3 gm_p/omega at tt and ss_cold, about 1.7 at ff_hot
Xbyp1 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2   ; 1.2 pF each with the rail at 0.75 V
Xbyp2 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp3 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp4 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp5 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp6 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp7 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp8 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp9 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp10 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp11 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp12 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp13 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2
Xbyp14 VSS VRAIL VSS VSS sg13_lv_nmos w=10u l=10u ng=2

* gain pair
Xmn XO XP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2      ; short L for its higher threshold: XP sits near 0.4 V, so the sine clears VSS
Xmp XO XP VRAIL VRAIL sg13_lv_pmos w=20u l=0.13u ng=8   ; weak inversion at I0, gm adds to the NMOS's through the rail bypass

* feedback bias, about 2 MOhm, opened in receive mode
Xrf1 XP rf1 VSS rhigh w=0.5u l=184u
Xrf2 rf1 rf2 VSS rhigh w=0.5u l=184u
Xrf3 rf2 rf3 VSS rhigh w=0.5u l=184u
Xrf4 rf3 RFO VSS rhigh w=0.5u l=184u
Xrf_n RFO EN XO VSS sg13_lv_nmos w=0.5u l=0.13u
Xrf_p RFO ENB XO VDD sg13_lv_pmos w=0.5u l=0.13u

* restore, XP tied to XO for about 8 us after a pulse of EN
Xrest_n XP REST rest_a VSS sg13_lv_nmos w=4u l=0.13u             ; wide, so that the resistor alone sets the mean; on XP's side, which stays nearer VSS than XO
Xrest_r rest_a XO VSS rhigh w=0.5u l=16u                        ; about 43 kOhm, XI's mean back within about 1 us through MN1

* XO held low in receive mode
Xhold XO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends husk_amp
