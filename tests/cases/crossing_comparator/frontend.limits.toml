kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_mv"
max = 5
unit = "mV"
cell = "comparator"
