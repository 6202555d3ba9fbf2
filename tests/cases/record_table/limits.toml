[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 60
unit = "mV"
about = "zero-input output offset"
