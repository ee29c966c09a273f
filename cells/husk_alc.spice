* HUSK amplitude regulation: XP's valley held near VREF by taking current from the DAC
.subckt husk_alc VDD VSS XP PBIAS EN PAMP

* mode
Xen_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xen_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* reference, VDD/7: about 0.17 V at tt
* A PTAT reference rose 70 mV from ss_cold to ff_hot, the opposite of what the valley needs,
* since XP's trip point falls from 0.47 V to 0.34 V. A divider of like resistors is flat in
* process and temperature, and moves only 35 mV over the supply range.
Xref_top_sw ref_top ENB VDD VDD sg13_lv_pmos w=1u l=0.13u
Xref_r1 ref_top ref1 VSS rhigh w=0.5u l=184u                          ; 7 MOhm in all, 170 nA at tt
Xref_r2 ref1 ref2 VSS rhigh w=0.5u l=184u
Xref_r3 ref2 ref3 VSS rhigh w=0.5u l=184u
Xref_r4 ref3 ref4 VSS rhigh w=0.5u l=184u
Xref_r5 ref4 ref5 VSS rhigh w=0.5u l=184u
Xref_r6 ref5 ref6 VSS rhigh w=0.5u l=184u
Xref_r7 ref6 ref7 VSS rhigh w=0.5u l=184u
Xref_r8 ref7 ref8 VSS rhigh w=0.5u l=184u
Xref_r9 ref8 ref9 VSS rhigh w=0.5u l=184u
Xref_r10 ref9 ref10 VSS rhigh w=0.5u l=184u
Xref_r11 ref10 ref11 VSS rhigh w=0.5u l=184u
Xref_r12 ref11 VREF VSS rhigh w=0.5u l=184u
Xref_r13 VREF ref13 VSS rhigh w=0.5u l=184u
Xref_r14 ref13 VSS VSS rhigh w=0.5u l=184u

* valley detector: XP against VREF, the XP side's current averaged on DET
* The reference side's current sets a dead zone on DET, so that the pair's current at XP's
* resting level, and the NMOS leakage at ff_hot, take nothing from the DAC.
Xtail_src tail_d PBIAS VDD VDD sg13_lv_pmos w=2u l=16u             ; about 60 nA
Xtail_sw VCS ENB tail_d VDD sg13_lv_pmos w=0.5u l=0.13u
Xpair_xp DET XP VCS VDD sg13_lv_pmos w=2u l=1u                      ; small, loads XP with a few fF
Xpair_ref DZ VREF VCS VDD sg13_lv_pmos w=2u l=1u
Xdz_in DZ DZ VSS VSS sg13_lv_nmos w=2u l=8u
Xdz_out DET DZ VSS VSS sg13_lv_nmos w=0.5u l=32u                    ; a sixteenth of the tail, about 4 nA
Xdet_diode DET DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u1 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u                  ; eight units of the diode, narrow and long for under 4 nA of leakage at ff_hot
Xsteal_u2 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u3 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u4 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u5 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u6 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u7 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u8 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u

* PAMP: a copy of PBIAS, less the detector's current
* Xcopy_src and Xpamp_diode are the same device at the same current, so PAMP equals PBIAS
* whenever DET is low, whatever the corner. The NMOS mirror is cascoded because at these
* currents its output moves by about 30% between 0.2 V and 0.75 V of drain voltage.
Xcopy_src copy_d PBIAS VDD VDD sg13_lv_pmos w=2u l=16u             ; about 60 nA
Xcopy_sw N1 ENB copy_d VDD sg13_lv_pmos w=0.5u l=0.13u
Xcopy_cas_in N1 N1 n1_low VSS sg13_lv_nmos w=2u l=2u
Xcopy_in n1_low n1_low VSS VSS sg13_lv_nmos w=2u l=8u
Xcopy_cas_out PAMP N1 pamp_low VSS sg13_lv_nmos w=2u l=2u
Xcopy_out pamp_low n1_low VSS VSS sg13_lv_nmos w=2u l=8u
Xpamp_diode PAMP PAMP VDD VDD sg13_lv_pmos w=2u l=16u
Xpamp_off PAMP EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u               ; DAC off with EN low; long, for little leakage at ff_hot
.ends husk_alc
