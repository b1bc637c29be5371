# Model fault: a halved data hold capacitor moves the model too little

## Symptom
The planted fault for the agreement row was first the data hold capacitor halved in the sampler's
schematic (one of its two 64 fF units dropped), while the drawn core keeps both. The model's smallest vd at
typ moved from 123.9 to 119.7 mV, so agreement stayed at 5.5 %, inside the 15 % limit. Dropping the share
switch's dummy on hd moved it to 108.4 mV, 14.4 % from the channel at typ, too close to the limit to be
a dependable catch.

## Cause
Half the capacitance lets hd track the line faster, so the data ones were held 16 mV higher, while the
sampler's own charge on half the capacitance lowered the held vd by about as much. The two nearly cancel.

## Fix
The planted fault is a slipped decimal point in the width of one data hold unit (64.7 um for 6.47 um),
which makes chd five and a half times its drawn value. hd then tracks too slowly: the smallest held one fell
from 277 to 142 mV at typ.
