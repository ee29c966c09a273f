* HUSK amplitude regulation: XP's swing held by taking current from the DAC
.subckt husk_alc VDD VSS XP PBIAS EN PAMP

* mode
Xen_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xen_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* XP's swing, AC-coupled onto the replica's level
* The detector sees XP's swing about the level that a replica of the gain NMOS sets, not XP
* itself. Cutting the DAC lowers the inverter's trip point and XP's mean through RF, which a
* detector of XP's own valley takes for a deeper swing, so it cuts further and latches.
* XP carries the coupling in series with G's own load, about 15 fF. With 0.3 pF there it was
* 27 fF, which slowed the bootstrap's lift of XP on a 0.3 ns host edge until MP1 passed the limit.
* About 4/5 of XP's swing reaches G. A host clock swings G about REP, below VSS as well, so the
* pair sits in a well of its own. A host's first edge with EN high lifts G by 4/5 of XP's step
* while DET sits at VSS, so each branch of the pair has a cascode.
Xcc XP G cap_cmim w=7.2u l=7.2u                                     ; about 80 fF, four times G's own load
Xrb1 G rb1 VSS rhigh w=0.5u l=184u                                  ; 1 MOhm, corner near 1 MHz
Xrb2 rb1 REP VSS rhigh w=0.5u l=184u
Xrep_src rep_d PBIAS VDD VDD sg13_lv_pmos w=2u l=8u                ; about 120 nA, half of it into the divider
Xrep_sw REP ENB rep_d VDD sg13_lv_pmos w=0.5u l=0.13u
Xrep REP REP VSS VSS sg13_lv_nmos w=0.5u l=0.13u                    ; the gain NMOS's length, so REP follows its threshold
Xrep_cap REP VSS cap_cmim w=14u l=14u                               ; about 0.3 pF, which holds REP against G's receive swing

* reference, 7/12 of REP
* XP's mean in oscillation spreads about half as far over the corners as REP does, so the
* swing allowed at G, REP less VREF, is a fixed share of REP: about 0.12 V at ff_hot, 0.15 V at
* tt and 0.18 V at ss_cold, beside the pair's own offset.
Xvr1 REP vr1 VSS rhigh w=0.5u l=184u                                ; 6 MOhm in all, VREF 7/12 of REP
Xvr2 vr1 vr2 VSS rhigh w=0.5u l=184u
Xvr3 vr2 vr3 VSS rhigh w=0.5u l=184u
Xvr4 vr3 vr4 VSS rhigh w=0.5u l=184u
Xvr5 vr4 VREF VSS rhigh w=0.5u l=184u
Xvr6 VREF vr6 VSS rhigh w=0.5u l=184u
Xvr7 vr6 vr7 VSS rhigh w=0.5u l=184u
Xvr8 vr7 vr8 VSS rhigh w=0.5u l=184u
Xvr9 vr8 vr9 VSS rhigh w=0.5u l=184u
Xvr10 vr9 vr10 VSS rhigh w=0.5u l=184u
Xvr11 vr10 vr11 VSS rhigh w=0.5u l=184u
Xvr12 vr11 VSS VSS rhigh w=0.5u l=184u

* swing detector: G against VREF, the G side's current averaged on DET
* The reference side's current sets a dead zone on DET, so that the pair's current at XP's
* resting level, and the NMOS leakage at ff_hot, take nothing from the DAC.
Xtail_src tail_d PBIAS VDD VDD sg13_lv_pmos w=2u l=16u             ; about 60 nA
Xtail_sw VCS ENB tail_d VDD sg13_lv_pmos w=0.5u l=0.13u
Xtail_off VCS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u                ; holds VCS at VSS with EN low, against G's swing
Xpair_xp xp_d G VCS VCS sg13_lv_pmos w=1u l=0.5u                   ; small, since its gate is most of G's load
Xpair_ref ref_d VREF VCS VCS sg13_lv_pmos w=1u l=0.5u
Xcas_xp DET VSS xp_d VCS sg13_lv_pmos w=2u l=0.5u                  ; gate at VSS holds xp_d a threshold up; wide, for the pair's headroom
Xcas_ref DZ VSS ref_d VCS sg13_lv_pmos w=2u l=0.5u                  ; as Xcas_xp, so the branches match
Xdz_in DZ DZ VSS VSS sg13_lv_nmos w=2u l=8u
Xdz_out DET DZ VSS VSS sg13_lv_nmos w=0.5u l=16u                    ; an eighth of the tail, about 7 nA
Xdet_diode DET DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u1 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u                  ; four units of the diode, since eight leaked PAMP 7 mV off PBIAS at rest at ff_hot
Xsteal_u2 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u3 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u
Xsteal_u4 N1 DET VSS VSS sg13_lv_nmos w=0.5u l=16u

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
