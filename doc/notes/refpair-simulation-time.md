# Reference pair: simulation time with 48 drivers

## Symptom
With the reference pair at 48 drivers on the one line and 8 on the zero line, the channel bench took
about 37 minutes a corner on one thread, and in the sign-off run it passed its limit at every corner, so
the errors, drift and power rows gave no value. The loop bench took 1030 s at slow_cold and the startup
bench 730 to 750 s a corner.

## Cause
Each driver was a separate instance, so the pair carried 56 copies of the driver's 27 devices, and every
copy was solved on its own although all 48 of the one reference share their input, output and supply.

## Fix
The driver takes a parameter `mult` that sets m on each kit device, scales the wire loads and gives the
output capacitor the same total area. The pair is one instance with mult=48 and one with mult=8. With the
operating point found the same way (the channel bench's node shunt set to 1e10 Ohm instead of 1e12 Ohm,
because with the merged devices the slow_cold operating point did not converge, about 30 pA a node), the
two netlists gave the same channel figures at slow_cold (`signoff sim signoff/link.toml channel --corner
slow_cold`, extracted core):

| Figure | 48 instances | one instance, m=48 |
|---|---|---|
| errors (read at 2.4 ns) | 29 | 29 |
| drift_pct | 6.4175 | 6.4176 |
| ref_power_uw | 716.53 | 716.78 |
| r1_spread_mv | 6.90 | 6.93 |
| one_spread_pct | 12.99 | 12.98 |
| run time | 37 min | 7.5 min |

The loop bench now takes 45 s at slow_cold and the startup bench 91 s.
