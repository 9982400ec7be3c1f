# First-cut cell sizes
# Hand estimates from before the sizing engine, kept as a fixed input for the
# generator tests and the area model.

[unitcap]
w_um = 4.0
l_um = 4.0

[tgate_n]
fingers = 4
finger_um = 2.0

[tgate_p]
fingers = 4
finger_um = 4.0

[m1_n]
fingers = 8
finger_um = 1.5

[m1_p]
fingers = 2
finger_um = 1.5
length_um = 0.5

[nswitch]
fingers = 2
finger_um = 1.0

[pswitch]
fingers = 2
finger_um = 2.0

[inverter_n]
fingers = 1
finger_um = 1.0

[inverter_p]
fingers = 1
finger_um = 2.0

[m2]
fingers = 4
finger_um = 2.0

[m3]
fingers = 6
finger_um = 4.0

[m4_n]
fingers = 2
finger_um = 1.0

[m4_p]
fingers = 2
finger_um = 2.0

[m5]
fingers = 2
finger_um = 2.0

[m6]
fingers = 2
finger_um = 1.0
