* HUSK tolerant input: XI up to 2xVDD, XP held within VDD
.subckt husk_tolerant VDD VSS XI XP EN RECV REST

* Every series node between two gates gets a MOS capacitor, about 60 fF (2/2 um) where the
* node switches at the rails. Without it a node left floating at a rail is pushed 0.1 to
* 0.3 V past it by the next gate edge and by the wiring's coupling on the drawn core.

* arming: ARM is high with EN low, or while DET sees XI above VDD within the EN-low memory
* A crystal's ring must not keep the keeper armed after EN rises. Armed, the keeper would hold XP
* at VDD on every top of the ring and pump XI's mean up through MN1, and each boost would
* refresh DET.
Xenb_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u                    ; holds ENB against EN's kick through the wiring
Xenb_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u                    ; holds ENB against EN's kick through the wiring
Xarmb_pa armb_mid DET VDD VDD sg13_lv_pmos w=1u l=0.13u           ; logic, light load
Xarmb_pc armb_mid RECENT VDD VDD sg13_lv_pmos w=1u l=0.13u          ; logic, light load
Xarmb_pb ARMB ENB armb_mid VDD sg13_lv_pmos w=1u l=0.13u          ; logic, light load
Xarmb_c VSS armb_mid VSS VSS sg13_lv_nmos w=2u l=2u               ; series node capacitor
Xarmb_na ARMB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; logic, light load
Xarmb_nb ARMB DET armb_low VSS sg13_lv_nmos w=1u l=0.13u          ; logic, light load
Xarmb_nc armb_low RECENT VSS VSS sg13_lv_nmos w=1u l=0.13u          ; logic, light load
Xarmb_d VSS armb_low VSS VSS sg13_lv_nmos w=2u l=2u               ; series node capacitor
Xarm_n ARM ARMB VSS VSS sg13_lv_nmos w=1u l=0.13u                  ; logic
Xarm_p ARM ARMB VDD VDD sg13_lv_pmos w=4u l=0.13u                  ; holds ARM up while KEEPB falls through Xkeepb_nb

* XI above VDD: GATE_LOW follows MP1's gate once Xtrack lifts it
Xdet_p DETB GATE_LOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u           ; weak, GATE_LOW only reaches VDD less a threshold
Xdet_n DETB GATE_LOW VSS VSS sg13_lv_nmos w=1u l=0.13u             ; logic
Xdet_ip DET DETB VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; logic
Xdet_in DET DETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u               ; logic

* bias for GATE_LOW's droop
Xbias_src VB VSS VDD VDD sg13_lv_pmos w=0.15u l=100u                ; 40 to 70 nA
Xbias_diode VB VB VSS VSS sg13_lv_nmos w=1u l=1u                   ; mirrored by Xgate_down
Xbias_c VDD VB VDD VDD sg13_lv_pmos w=2u l=4u                      ; about 60 fF, holds VB against the kicks of the gates it feeds

* EN-low memory, about 2 us past EN's rise
* A host that is still clocking when EN rises keeps the keeper armed through this window, which
* covers EN raised for 1 us during a host clock. Past the window, the crystal's ring cannot arm
* the keeper, and a host above VDD with EN high is outside the datasheet's ratings.
Xrecent_set RECENT_HOLD EN VDD VDD sg13_lv_pmos w=1u l=0.13u      ; charges the memory while EN is low
Xrecent_leak RECENT_HOLD VDD VSS VSS sg13_lv_nmos w=0.15u l=80u    ; about 250 nA at every corner
Xrecent_cap VSS RECENT_HOLD VSS VSS sg13_lv_nmos w=8u l=10u        ; about 0.65 pF
Xrecentb_n RECENTB RECENT_HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; logic
Xrecentb_p RECENTB RECENT_HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u   ; logic
Xrecent_n RECENT RECENTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; logic
Xrecent_p RECENT RECENTB VDD VDD sg13_lv_pmos w=1u l=0.13u         ; logic

* restore: XP tied to XO for about 8 us after the keeper is disarmed with EN high
* It brings XI's mean back through MN1 after EN rises on a crystal that the keeper has lifted
* with EN low. The restore holds XI's mean at XO's, which lies up to 0.1 V under the regulated
* mean at ff_hot, where leakage into XP flows through RF, so it ends early enough for RF to
* take the last part. The timer is a strong-inversion current source into a capacitor, since
* subthreshold timing spreads fivefold over the corners, and two inverters sharpen its slow ramp.
* A switch that opens slowly, or chatters with the ring, shifts XI's mean. Feedback onto the
* timer would snap it faster, but made a latch that the extracted core's operating point could
* not find at ss_cold.
Xrt_src RESTORE_TIME VSS VDD VDD sg13_lv_pmos w=0.15u l=100u       ; 40 to 70 nA, as Xbias_src
Xrt_reset RESTORE_TIME ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; holds the timer at VSS while armed
Xrt_cap VDD RESTORE_TIME VDD VDD sg13_lv_pmos w=8u l=11u          ; about 0.7 pF, inverted from VSS to 0.7 V
Xrtb_n RESTORE_TIMEB RESTORE_TIME VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; two inverters, so that the NOR's input crosses its threshold in nanoseconds
Xrtb_p RESTORE_TIMEB RESTORE_TIME VDD VDD sg13_lv_pmos w=1u l=0.13u  ; two inverters, so that the NOR's input crosses its threshold in nanoseconds
Xrtd_n RESTORE_END RESTORE_TIMEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; logic
Xrtd_p RESTORE_END RESTORE_TIMEB VDD VDD sg13_lv_pmos w=1u l=0.13u   ; logic
Xrest_pa rest_mid RESTORE_END VDD VDD sg13_lv_pmos w=1u l=0.13u  ; logic, light load
Xrest_pb REST ARM rest_mid VDD sg13_lv_pmos w=1u l=0.13u          ; logic, light load
Xrest_c VSS rest_mid VSS VSS sg13_lv_nmos w=2u l=2u               ; series node capacitor
Xrest_na REST RESTORE_END VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic
Xrest_nb REST ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u             ; logic

* host memory, for the squarer's mode only
* The keeper's arming sets HOST and a weak leak clears it. It must outlast the low phase of a
* slow host, or the squarer's AC-coupled input takes the next edge, and it must clear within a
* few microseconds of the last host edge, so that a disturbance cannot stop the oscillator.
Xset_h HOST ARMB VDD VDD sg13_lv_pmos w=1u l=0.13u                 ; charges HOST within a few ns whenever the keeper is armed
Xhost_leak_a HOST VDD host_leak VSS sg13_lv_nmos w=0.15u l=20u    ; two in series, weak
Xhost_leak_b host_leak VDD VSS VSS sg13_lv_nmos w=0.15u l=20u     ; two in series, weak
Xhost_leak_c VSS host_leak VSS VSS sg13_lv_nmos w=1u l=1u         ; series node capacitor
Xhost_cap VSS HOST VSS VSS sg13_lv_nmos w=4u l=4u                  ; 220 fF
Xrecvb_pa recvb_mid HOST VDD VDD sg13_lv_pmos w=1u l=0.13u        ; logic, light load
Xrecvb_pb RECVB ENB recvb_mid VDD sg13_lv_pmos w=1u l=0.13u       ; logic, light load
Xrecvb_c VSS recvb_mid VSS VSS sg13_lv_nmos w=2u l=2u             ; series node capacitor
Xrecvb_na RECVB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; logic, light load
Xrecvb_nb RECVB HOST VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; logic, light load
Xrecv_n RECV RECVB VSS VSS sg13_lv_nmos w=1u l=0.13u               ; drives the squarer's mode input
Xrecv_p RECV RECVB VDD VDD sg13_lv_pmos w=2u l=0.13u               ; drives the squarer's mode input

* blocking pass device
Xmn1 XI VDD XP VSS sg13_lv_nmos w=12u l=1u ng=3                    ; L 1u for a 0.27 V threshold at ss, -20 C; 12u keeps the pass path under 1.5 kOhm

* keeper detector, trip near 0.36 V at every corner
Xkeepb_pa KEEPB XP VDD VDD sg13_lv_pmos w=0.5u l=0.13u             ; weak, keeps the trip low
Xkeepb_pb KEEPB ARM VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; weak, keeps the trip low
Xkeepb_nb KEEPB ARM keepb_mid VSS sg13_lv_nmos w=8u l=0.13u ng=2  ; matches Xkeepb_na
Xkeepb_na keepb_mid XP VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2       ; L 0.5u for a lower threshold, fast at the top of MN1's pass level

* keeper and boost
* The keeper alone must stay weak, or MN1 cannot pull XP below the trip at ff_hot. A strong
* boost therefore runs only for the RC delay (1 to 2 ns) after KEEPB falls, long enough to
* lift XP to VDD before a 2xVDD edge puts more than VDD across MN1.
Xkeep XP KEEPB VDD VDD sg13_lv_pmos w=1u l=0.13u                   ; weak, MN1 wins below the trip at ff_hot
Xdelay_r KEEPB keepb_delay VSS rhigh w=0.5u l=8u                    ; about 24 kOhm at typical
Xdelay_c keepb_delay VSS cap_cmim w=7u l=7u                         ; about 75 fF, so the boost lasts 1 to 2 ns
Xend_na BOOST_END keepb_delay VSS VSS sg13_lv_nmos w=1u l=0.13u    ; logic
Xend_nb BOOST_END KEEPB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; logic
Xend_pa end_mid keepb_delay VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
Xend_pb BOOST_END KEEPB end_mid VDD sg13_lv_pmos w=1u l=0.13u      ; logic
Xend_c VSS end_mid VSS VSS sg13_lv_nmos w=2u l=2u                  ; series node capacitor
Xboostb_na boostb_n BOOST_END VSS VSS sg13_lv_nmos w=0.3u l=0.5u   ; weak: a slow fall ends the boost without kicking BOOSTB below VSS
Xboostb_nb boostb_n ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.5u        ; weak, as Xboostb_na
Xboostb_pa boostb_mid ARMB VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
Xboostb_pb boostb_n BOOST_END boostb_mid VDD sg13_lv_pmos w=1u l=0.13u ; logic
Xboostb_c VSS boostb_mid VSS VSS sg13_lv_nmos w=2u l=2u            ; series node capacitor
Xboostb_in BOOSTB boostb_n VSS VSS sg13_lv_nmos w=2u l=0.13u       ; turns the 24u boost on quickly, through Xboostb_cap too
Xboostb_ip BOOSTB boostb_n VDD VDD sg13_lv_pmos w=0.3u l=1u       ; slow, so switching the boost off does not kick XP past VDD
Xboostb_cap BOOSTB VDD VDD VDD sg13_lv_pmos w=2u l=2u              ; holds BOOSTB within the rails against the wiring's kick from boostb_n
Xboost_a XP BOOSTB boost_mid VDD sg13_lv_pmos w=24u l=0.13u ng=6   ; sized for the 2xVDD edge at ss_cold
Xboost_b boost_mid KEEPB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6   ; on the VDD side, so its gate does not see XP fall
Xboost_c VSS boost_mid VSS VSS sg13_lv_nmos w=2u l=2u              ; series node capacitor, larger for the wide pair

* bootstrap across MN1
* A 0.3 ns host edge is over before the keeper reacts. Xboot lifts XP with the edge, so MN1
* never holds the whole step. Much more than this lifts XP past VDD on a fast edge.
Xboot XI XP cap_cmim w=12u l=12u                                    ; about 215 fF against XP's own load in receive mode

* floating-well pass device
Xmp1 XI GATE XP FNW sg13_lv_pmos w=12u l=0.13u ng=2                ; passes the top of the sine; leaks under 200 nA at ff_hot

* well switches, FNW at the higher of VDD and XI
Xwell_xi FNW VDD XI FNW sg13_lv_pmos w=4u l=0.13u                  ; follows a 2.4 V/ns edge with the well capacitance
Xwell_vdd FNW XI VDD FNW sg13_lv_pmos w=4u l=0.13u                 ; brings FNW back to VDD as XI falls

* gate of MP1: VSS with EN high and no host, otherwise the higher of VDD and XI
* With EN high, each boost window tops GATE_LOW up to VDD, so Xgate_sw sees at most VDD while
* XI is high, and GATE_LOW falls over 5 to 20 us once the host stops or EN rises, which holds
* MP1 off until the restore has brought XI's tops below VDD. A refresh on KEEPB alone would hold
* itself on through DET and the keeper.
Xtrack GATE VDD XI FNW sg13_lv_pmos w=4u l=0.13u                   ; pulls GATE up with XI once XI passes VDD
Xgate_sw GATE XI GATE_LOW FNW sg13_lv_pmos w=2u l=0.13u            ; returns GATE to GATE_LOW as XI falls
Xgate_block GATE VDD GATE_LOW VSS sg13_lv_nmos w=1u l=0.13u        ; keeps GATE_LOW at or below VDD
Xgate_up GATE_LOW EN VDD VDD sg13_lv_pmos w=1u l=0.13u             ; holds GATE_LOW at VDD, so Xgate_block sees VDD
Xgate_hold_a gate_hold KEEPB VDD VDD sg13_lv_pmos w=1u l=0.13u     ; refresh in the boost window
Xgate_hold_b GATE_LOW BOOSTB gate_hold VDD sg13_lv_pmos w=1u l=0.13u ; refresh in the boost window
Xgate_hold_c VSS gate_hold VSS VSS sg13_lv_nmos w=2u l=2u          ; series node capacitor
Xgate_down_sw GATE_LOW EN gate_down VSS sg13_lv_nmos w=0.15u l=0.13u ; small, so EN's edge hardly moves GATE_LOW
Xgate_down_pre gate_down EN GATE_LOW VDD sg13_lv_pmos w=0.3u l=0.13u ; small, keeps gate_down at GATE_LOW with EN low, so EN's rise shares no charge
Xgate_down gate_down VB VSS VSS sg13_lv_nmos w=0.5u l=1u            ; 5 to 20 us, long enough for the restore to bring XI's tops under VDD
Xgate_down_c VSS gate_down VSS VSS sg13_lv_nmos w=2u l=2u          ; series node capacitor
Xgate_low_c VSS GATE_LOW VSS VSS sg13_lv_nmos w=2u l=8u           ; about 130 fF, damps the ring's ripple on DET
.ends husk_tolerant
