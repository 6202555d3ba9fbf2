balun_srf: gate drive against the inductors' self-resonance, AC at typical
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE OF 1 V EMF WITH ROUTING
vac emf 0 dc 0 ac 1
rsource emf rfin 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
op
let l1 = @l.xdut.xbody.xbalun.l1[inductance]
let l2 = @l.xdut.xbody.xbalun.l2[inductance]
set l1 = "$&l1"
set l2 = "$&l2"
echo "l1_h = $&l1"
echo "l2_h = $&l2"
echo "srf c1 c2 drive_2p7 drive_3p3 drive_3p9" > sweep.txt
* Each inductor gets the self-capacitance that puts its own resonance at srf; the last, 1e30, is none.
foreach srf 6e9 7e9 8e9 9e9 10e9 11e9 12e9 13e9 14e9 15e9 16e9 17e9 18e9 20e9 22e9 25e9 30e9 40e9 60e9 100e9 1e30
  let c1 = 1/((2*pi*$srf)^2*$l1)
  let c2 = 1/((2*pi*$srf)^2*$l2)
  set c1 = "$&c1"
  set c2 = "$&c2"
  alterparam inductor_cpar1 = $c1
  alterparam inductor_cpar2 = $c2
  reset
  ac lin 3 2.7g 3.9g
  let drive = mag(v(xdut.inp) - v(xdut.inn))
  let d0 = drive[0]
  let d1 = drive[1]
  let d2 = drive[2]
  echo "$srf $c1 $c2 $&d0 $&d1 $&d2" >> sweep.txt
end
.endc
.end
