* Loop-break probe for Tian's method, placed between the two ends of the broken loop.
* Run 1 sets vinj to AC 1, run 2 sets iinj to AC 1, each with the other at AC 0 (quantities defined with the loop measurement).
.subckt tian_probe x y
vinj x y dc 0 ac 1
iinj 0 x dc 0 ac 0
.ends tian_probe
