# Stop pin of the core outside its Metal3 bus

The first DRC of rm_rings (`signoff run signoff/rings.toml --only drc,lvs`) reported one Pin.f_M3 error at (0.225, 11.03): the stop pin shape started at x = 0.2 um while the Metal3 bus that carries stop to the three leaves started at 0.25 um, so the pin was not wholly enclosed by Metal3. The pin is now drawn from the first leaf's via stack along the bus, and the same run gave no DRC error.
