* HUSK core: tolerant input, Pierce amplifier, amplitude regulation, squarer and bias
.subckt husk_core VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC

* blocks
Xtolerant VDD VSS XI XP EN RECV REST husk_tolerant
Xamp VDD VSS XP XO PAMP EN TRIM0 TRIM1 TRIM2 REST husk_amp
Xsquarer VDD VSS XP XCEN RECV PBIAS XC husk_squarer
Xalc VDD VSS XP PBIAS EN PAMP husk_alc
Xbias VDD VSS PBIAS husk_bias

.ends husk_core
