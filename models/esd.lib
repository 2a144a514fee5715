* ==============================================================================
* esd.lib
* The isolated ESD diodes that kpex extracts.
* ==============================================================================

* The kit's LVS deck extracts an n+ stripe in a p-well over nBuLay under the
* ESD recognition as idiodevss_2kv (one stripe) or _4kv (two), but its ngspice
* library has neither. The terminals follow kpex's order C B E, which
* arnside.pex keeps when it turns kpex's Q line into a subcircuit call.
*
*   nwell    C   n+ of the isolation NWell
*   anode    B   p+ of the isolated p-well
*   cathode  E   the n+ stripe
*
* The junction is the kit's diodevss_mod. Area (um2) and perimeter (um) default
* to the kit's diodevss_2kv and _4kv. Each call of idiodevss_2kv gives the
* drawn stripe's area and perimeter, which arnside.pex reads from the GDS and
* the schematic from the floor plan. arnside.pex refuses _4kv, which it cannot
* size yet. diodevss_mod has no sidewall terms, so the perimeter moves no
* figure.
*
* kpex also extracts an isolbox for the same well, which holds the p-well to
* NWell and NWell to substrate junctions. They are left out here, or they
* would count twice, so nwell joins nothing inside.
*
* arnside.pex copies these blocks into kpex's netlists, and arnside.schematic
* into xschem/idiodevss_2kv.sym, which xschem writes into the schematic's
* netlist. This file is the one source of their text.
*
* diodevss_mod is the kit's, from sg13g2_esd.lib in cornerDIO.lib.

* -- idiodevss_2kv -------------------------------------------------------------

.subckt idiodevss_2kv nwell anode cathode area=35 perimeter=58.08
Djunction anode cathode diodevss_mod area={area} pj={perimeter}
.ends idiodevss_2kv

* -- idiodevss_4kv -------------------------------------------------------------

.subckt idiodevss_4kv nwell anode cathode area=70 perimeter=116.2
Djunction anode cathode diodevss_mod area={area} pj={perimeter}
.ends idiodevss_4kv
