* Ideal three-point network and a plain resistor, each driven by a 1 A ac test current
* Pierce network: gm 100 uS from XI to XO, gds 5 uS, C1 = C2 = 22 pF, C3 = 3.5 pF
C1 xi 0 22p
C2 xo 0 22p
C3 xi xo 3.5p
Ggm xo 0 xi 0 100u
Rds xo 0 200k
Itest xo xi dc 0 ac 1

* DC path for the operating point, 2e-9 of the admittance of C1 at 4 MHz
Rdc xi 0 1T

* 150 Ohm from RA to RB, so -Re(Z) is -150 Ohm
Rplain ra rb 150
Rreturn rb 0 1
Iplain rb ra dc 0 ac 1

.ac dec 100 1meg 10meg
.end
