* Goosteer bench fixture: source, package and mixer-side loads

* Source, bond wire and pad
* The source resistor is held at 290 K, so NF is referred to the standard source temperature.
* In .noise ngspice 45 offsets a resistor's temp by TNOM, not by a fixed 27 degrees, so
* temp=-10.15 gives 290 K at every circuit temperature only while TNOM stays at its default
* of 27 C. A .options tnom=50 would put the source at 313 K. The wire's 0.57 ohm gives Q = 20 at 1.8 GHz.
.subckt source_network emf port pad vss
rsource emf port 50 temp=-10.15
lbond port bond 1n
rbond bond pad 0.57
cpad pad vss 150f
.ends source_network

* Mixer virtual ground, one per output
* 50 ohm of rppd (w 10u, l 1.65u, 49.9 ohm typical) to a 20 pF cap_cmim AC ground
.subckt output_load out vss
xload out ground vss rppd w=10u l=1.65u b=0
xground ground vss cap_cmim w=100u l=133.3u
.ends output_load

* Thermometer pins
* Code k drives t0 to t(k-1) to vdd through 1 kohm. The level follows the global
* parameter code, so alterparam code=K then reset steps the gain in one session. Stepping
* the sources themselves (alter v.xpins.vpinN dc = ...) gives the same circuit without
* parsing it again, which saves about a fifth of an AC bench's time.
.subckt code_pins t0 t1 t2 t3 t4 t5 t6 t7 vss
vpin0 d0 vss {vdd*(code>0)}
vpin1 d1 vss {vdd*(code>1)}
vpin2 d2 vss {vdd*(code>2)}
vpin3 d3 vss {vdd*(code>3)}
vpin4 d4 vss {vdd*(code>4)}
vpin5 d5 vss {vdd*(code>5)}
vpin6 d6 vss {vdd*(code>6)}
vpin7 d7 vss {vdd*(code>7)}
rpin0 d0 t0 1k
rpin1 d1 t1 1k
rpin2 d2 t2 1k
rpin3 d3 t3 1k
rpin4 d4 t4 1k
rpin5 d5 t5 1k
rpin6 d6 t6 1k
rpin7 d7 t7 1k
.ends code_pins
