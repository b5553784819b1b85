* ngspice settings for the review decks
* Keep the kit's compatibility mode, because without it the ff_hot pass device reads 57.0 uA instead of 52.4 uA at VSG = 0.15 V.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
