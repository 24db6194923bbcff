# The hand-sized first cut of level_shifter, kept as the point at which the equations are held against ngspice; the reasoning is in doc/design.md.
# Widths and lengths in um. Every device is one finger unless ng says otherwise.
cell = "level_shifter"
kit = "ihp-sg13g2"

# input inverter on VDDL
[device.MNI]
w = 0.15
l = 0.5
[device.MPI]
w = 1.2
l = 0.13

# rise amplifier
[device.MN1]
w = 0.6
l = 0.13
[device.MN2]
w = 0.3
l = 0.13
[device.MP1]
w = 0.15
l = 0.5
[device.MP2]
w = 0.15
l = 0.5
[device.MN3]
w = 0.6
l = 0.5

# fall amplifier
[device.MN4]
w = 0.6
l = 0.13
[device.MN5]
w = 0.3
l = 0.13
[device.MP3]
w = 0.15
l = 0.5
[device.MP4]
w = 0.15
l = 0.5
[device.MN6]
w = 0.6
l = 0.5

# latch and keepers
[device.MP5]
w = 0.3
l = 0.13
[device.MP6]
w = 0.3
l = 0.13
[device.MN7]
w = 0.3
l = 0.13
[device.MN9]
w = 0.15
l = 0.13
[device.MP7]
w = 0.3
l = 0.13
[device.MP8]
w = 0.3
l = 0.13
[device.MN8]
w = 0.3
l = 0.13
[device.MN10]
w = 0.15
l = 0.13

# enable inverters
[device.MNR]
w = 0.15
l = 0.13
[device.MPR]
w = 0.15
l = 0.13
[device.MNF]
w = 0.15
l = 0.13
[device.MPF]
w = 0.15
l = 0.13

# output inverter
[device.MNO]
w = 0.3
l = 0.13
[device.MPO]
w = 0.6
l = 0.13
