# the row entries of tech/template.toml with the NWell lower edge 0.01 um above the kit's

[row]
height = 3.78
site = 0.48

[rails]
width = 0.44

[nwell]
bottom = 1.76
top_over = 0.39
side_over = 0.24

[psd]
tap_half = 0.18
pmos_bottom = 1.76
pmos_top = 3.60
side_over = 0.07

[taps]
half = 0.15
contact_pitch = 0.48
