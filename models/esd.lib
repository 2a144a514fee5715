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
* The junction is the kit's diodevss_mod at the size and multiplier of the
* kit's diodevss_2kv and _4kv. kpex writes m alone, so area and perimeter
* stay at the kit's size whatever the drawn stripe.
*
* kpex also extracts an isolbox for the same well, which holds the p-well to
* NWell and NWell to substrate junctions. They are left out here, or they
* would count twice, so nwell joins nothing inside.
*
* diodevss_mod is the kit's, from sg13g2_esd.lib in cornerDIO.lib.

* -- idiodevss_2kv -------------------------------------------------------------

.subckt idiodevss_2kv nwell anode cathode m=1 area=35 perimeter=58.08
Djunction anode cathode diodevss_mod area={area} pj={perimeter} m={m}
.ends idiodevss_2kv

* -- idiodevss_4kv -------------------------------------------------------------

.subckt idiodevss_4kv nwell anode cathode m=1 area=70 perimeter=116.2
Djunction anode cathode diodevss_mod area={area} pj={perimeter} m={m}
.ends idiodevss_4kv
