# Reference sag under load and low margin at slow_cold

This failure is not fixed yet.

## Symptom
Under the sampler load of 64 receivers, r1 just before the sampling edge differs from its static level by up to 7.5 mV (typ), 11.9 mV (slow_cold), 11.1 mV (slow_hot) and 15.6 mV (fast_hot), against 5 mV. The deviation is partly a steady shift of the loaded level (+6 mV at typ, -3 mV at fast_hot) and partly a slow beat between successive bits. The holding loop of the one reference has 26 degrees of phase margin at slow_cold, against 45.

## Cause
The diode-connected feedback load, which compresses the one level over the corners, also keeps the gain from the sense node to the pull-up gate low. The loop reaches only 30 dB of DC gain at fast_hot, so the pull-ups need a large error to supply the average sampler current of about 115 uA. In addition, the series resistors of the four drivers (about 80 ohm together) and the line carry that current. At slow_cold the same load runs in deep weak inversion, which puts the feedback-node pole near 15 MHz, inside the loop bandwidth.

## Possible fixes
You can raise the loop gain of the reference drivers with a current-source load in place of the diode. The tests with such a load reached 66 dB but only 18 degrees of margin, so the pull-up gate node would then need compensation. A larger near-end capacitor lowers the ripple but slows the recharge through the series resistors.
