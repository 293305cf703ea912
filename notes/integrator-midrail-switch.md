# The integration switch hardly conducted at the slow corners

- What failed: int_weight at slow_cold and slow_hot (2026-12-20, xp/xn near 0.5 V): kept
  0.24 to 0.33 at slow_cold and 0.40 to 0.48 at slow_hot against about 0.6 at typical.
- Cause: an nMOS switch between xp and C_int with its source near 0.5 V has about 0.58 V of
  gate drive at 1.08 V, against a threshold of about 0.6 V with the body effect: a 16 um
  device measured 1.6 kOhm at 0.5 V and 340 ohm at 0.4 V at slow_cold (scratch DC sweep);
  the dump switches to vcm were as weak, and each window kept part of the one before.
- Fix: xp/xn sit at the auto-zeroed sink MA's diode voltage; MA was made wider and longer
  (30 um / 2 um, moderate inversion), which puts xp at 0.35 to 0.45 V over the corners, and
  the integration switch is 24 um. int_weight then kept 0.65 to 0.68 at every corner.
