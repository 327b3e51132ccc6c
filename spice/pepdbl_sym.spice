* pepdbl_sym: the perfectly symmetric copy, for the floor rows
* make writes it from the schematic netlists and pepdbl.spice, every subcircuit
* renamed NAME_sym, so a drawn pepdbl_core never replaces a part of it

.include ../build/sym/pepdbl_sym.spice
