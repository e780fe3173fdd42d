"""LO and two-tone stimulus shared by the benches and the calibration model."""

LO = 2.35e9
F1 = 2.36e9
F2 = 2.38e9
IF1 = F1 - LO

# 17.78 mV at the source behind 50 ohm (-25 dBm if it were delivered into 50 ohm),
# about -26 dBm at the RF pin
TONE_AMPLITUDE = 17.78e-3
