* ngspice start-up for the project's decks: the kit's compiled models from
* $PDK_ROOT, as the kit's own start-up file takes them
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
