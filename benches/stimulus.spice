* BENCH EQUIPMENT, NOT PART OF THE IP

* Open-circuit EMF of a 50 ohm generator whose available power is pin dBm,
* gated by the envelope node env (0 to 1).
.subckt rf_generator emf env vss fin=3.3g pin=-42
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}
brf emf vss v={amplitude}*sin(6.283185307179586*{fin}*time)*v(env)
.ends rf_generator

* SoC reference current: 1 uA from vdd with a finite output impedance
.subckt iref_source iref vdd scale=1
iref vdd iref {1u*scale}
rout vdd iref 200meg
cpin iref 0 0.2p
.ends iref_source
