# frontend12 design inputs with a noise limit of 20 uVrms, which no array inside the area row can meet
# The limits and the sizing corners are in the limits file named below.

name = "frontend12"
kit = "sky130"
limits = "limits_tight_noise.toml"

[converter]
bits = 12
rate = "1 MHz"

[supply]
vdd = "1.8 V"

[levels]
vcm = "0.9 V"
vrefp = "1.7 V"
vrefm = "0.1 V"

# Conversion timing, from the rise of sample
[phases]
track = "200 ns"
reset_min = "10 ns"
reset_max = "50 ns"
hold = "40 ns"
msb = "40 ns"
bit = "65 ns"

# THD test tones, each a bin of a coherent record at the sample rate
[tones]
amplitude = "1.4 V"
samples = 32
startup = 4
bins = [3, 15]

# Package model of every analog pin, after the thesis, section 5.2.5 and Table 5.6
[package.vinp]
source = "0.1 ohm"
wire = "0.3 ohm"
inductance = "2 nH"
pin = "0.2 pF"

[package.vinn]
source = "0.1 ohm"
wire = "0.3 ohm"
inductance = "2 nH"
pin = "0.2 pF"

[package.vcm]
source = "0.1 ohm"
wire = "0.3 ohm"
inductance = "2 nH"
pin = "0.2 pF"

[package.vrefp]
source = "0.1 ohm"
wire = "0.3 ohm"
inductance = "2 nH"
pin = "0.2 pF"

[package.vrefm]
source = "0.1 ohm"
wire = "0.3 ohm"
inductance = "2 nH"
pin = "0.2 pF"

# Part of each limit kept free by the sizing
[margins]
noise = 0.1
settling = 0.2
leak = 0.2
thd = 0.3
msb = 0.2

[settling]
peak = "0.2 V"

[fingers]
m1_n = { width = "1.5 um" }
m1_p = { width = "1.5 um", length = "0.5 um" }
m2 = { width = "2 um" }
m3 = { width = "4 um" }
m4_n = { width = "1 um" }
m4_p = { width = "2 um" }
m5 = { width = "2 um" }
m6 = { width = "1 um" }

# Unit capacitor
# The kit's cap_mim_m3_1 model gives one device a relative sigma of 0.028 / sqrt(area in um2).
# No row of the specification bounds linearity, so the sigma target is a design choice.
[capacitor]
min_side = "2 um"
mismatch = 0.028
sigma = 0.01
bridge_lsb = 0.25

# Minimum inverter of every tapered driver
[drivers]
n = "0.42 um"
p = "0.84 um"
fanout = 4
# The input gate turns on slowly, so that the input pin's bond wire does not ring: the
# drivers give its turn-on a 10-90 % edge at least this long at every corner
turn_on = "2 ns"

# Area budget of the block
[area]
arrays = "9500 um2"
switches = "2500 um2"
guard_ring = "1000 um2"
margin = "2000 um2"

[options]
split = false

[devices]
edge = "100 ps"
hold = "1 pF"

# Sweep the PMOS finger of M1 at L = 0.15 um too, which design review R13 rejects
# for its off current, so the device data show the case
extra = [{ kind = "p", finger_um = 1.5, length_um = 0.15 }]
