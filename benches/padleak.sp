HUSK XI pad current with the pad held at 2xVDD
* Current into the XI pin from its own source, with EN low and XI held at vhost. The floating
* well's junction to the substrate leaks as well, but the kit has no N-well to substrate diode
* model, so that current is not simulated and is not in this figure.
.include benches/padleak_fixture.spice

.control
set num_threads=1

* A failed operating point can leave the host memory or the gate switches in a wrong state,
* so the current is read at the end of a 30 us transient.
* A shunt of 1 POhm from every node lets the operating point converge at ss with EN low on the
* extracted core, where gmin and source stepping both fail; it adds about 2 fA a node.
option rshunt=1e15
tran 20n 30u
let pad_current_na = -1e9*i(vpad)[length(time) - 1]
echo pad_current_na = $&pad_current_na
.endc
.end
