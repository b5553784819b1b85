* ngspice settings for the resistor temperature decks
* The kit's compatibility mode, as in every bench of the project
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
