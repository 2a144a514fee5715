# ind: octagonal spiral inductor, datasheet

This datasheet describes the spiral inductor, its two named cells ind_0n8 and ind_1n, and the lumped model that the
project computes from each drawn spiral. The generator, the views, the extraction, the model and the bench on the
extracted cells are built. One row, ind_r_0n8, is missed (section 5.2). Every figure names the run that made it
(section 9).

## 1 Design

The SPDT uses two spirals. ind_0n8 is the series spiral of about 0.8 nH between the ESD string at ANT and the
switches' common node, the ANT pi-section of the architecture document. ind_1n is the 1 nH inductor of the
feed-forward branch across each series FET.

Each spiral is one octagonal winding on TopMetal2, its flats along x and y, wound inwards from its outer lead at the
bottom. The winding's inner end goes down through a square TopVia2 array, w by w, onto a TopMetal1 underpass, which
runs under the winding and out of the inductor beside the lead. A spiral of whole turns ends on its bottom flat. A
spiral of half turns ends on its top flat, and its underpass crosses the opening. Each side lies (w + s) / 8 further
out than the side inside it, and d / 2 is the distance from the centre to the inner edge of the innermost side.

The recognition layers are those of the kit's inductor2 PCell. IND is an octagon 10 um beyond the winding on every
side. Both leads cross IND's bottom edge, the winding's on the left and the underpass one pitch (w + s) to its right,
since the kit's LVS deck needs both ports on one edge. IND.pin marks each lead across that edge, IND.text labels them
LA and LB, and a TEXT label inductor2 inside IND marks the device. PWell.block, NoRCX and the nofill layers of Activ,
GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 are drawn on the IND outline, as the PCell draws them. No layer of
the kit deck's exclusion list (ind_exc in its ind_derivations.lvs) lies inside IND.

A p+ substrate tie, an Activ bar 1 um tall across IND's width with its pSD, contacts and Metal1, lies 2 um below the
port pads. It gives the spiral's substrate terminal a port. Without it kpex leaves the substrate a net of its own, and
the model's substrate network floats.

The table gives the ports in subcircuit order.

| port | layer | place | function |
|---|---|---|---|
| A | TopMetal2 | w x w pad at the foot of the winding's lead, 2 um below IND | outer end of the winding |
| B | TopMetal2 | w x w pad 2 um below IND, on a TopVia2 array to the underpass | inner end, through the underpass |
| VSS | Metal1 | the substrate tie below the pads | substrate |

The table gives the two cells that `python -m arnside.build` draws. The drawn size is the bounding box, which equals
the prBoundary. Their turns, w, s and d are the choice of the search of section 5.

| cell | use | drawn size | TopVia2 per array |
|---|---|---|---|
| ind_0n8 | ANT pi-section | 131.55 x 149.52 um | 16 |
| ind_1n | feed-forward branch | 121.89 x 136.86 um | 9 |

The size route builds any geometry within the rules of section 2, for example `python -m arnside.build ind turns=2
w=8 s=2.1 d=80`. It writes the layout, the schematic netlist, the xschem views and the model NAME.lib, which it reads
off the layout it has just written.

## 2 The generator and its rules

`arnside.draw.ind.ind(turns, w, s, d)` refuses every value outside its rules with a RuleError that names the value
and the rule, and the size route then exits with status 2 and writes nothing. The table gives the refusals.

| value | refused when | rule named |
|---|---|---|
| turns | not a finite number | a finite number of turns |
| turns | below 1 | the kit's inductor2 PCell, nr_r at least 1 |
| turns | above 10 | the generator's range |
| turns | not a multiple of 0.5 | the inner end must lie on the bottom or top flat, where the underpass takes it |
| w, s, d | not a finite length, or off the 5 nm grid | a finite length on the 5 nm drawing grid |
| d | off the 10 nm grid | d / 2 would miss the 5 nm grid (layout rules section 3.1) |
| w | below 2 um | TM2.a (layout rules section 5.25) |
| w | diagonals wider than 30 um, from w = 30 um | Slt.c (layout rules section 7.3), which the kit's DRC deck checks inside IND too |
| s | below 2 um | TM2.b (layout rules section 5.25) |
| d | below the least for the w and s | the kit's least for nr_r = 1 (below) |
| d | an IND outline above 400 um on a side | GFil.i (layout rules section 5.9), for the GatPoly.nofill drawn on IND |

The kit's layout rules give no geometric rule for an inductor. Their section 6.12 gives only its recognition. The one
kit source of a least d is inductor_minD of the inductor2 and inductor3 PCells
(sg13g2_pycell_lib/ihp/utility_functions.py), which `arnside.draw.ind.kit_min_d` re-derives. At w = 6 um and s = 2.1 um
it gives 34.08 um for one turn, 58.82 um for two and 97.82 um for three or more. The terms that grow with the turn count
are the half width of the PCell's crossings, w / sqrt 2 + s / 2, and their via offset, 0.4143 s. The kit's winding
changes turns at crossings on its axis, one branch on TopMetal1 and one on TopMetal2, and this winding has none. The
kit's LVS deck counts the TopMetal2 polygons as nr_r, so it reads this continuous winding as nr_r = 1 whatever its
turns, and the generator takes the kit's least for nr_r = 1 at every turn count. The kit's DRC deck agrees, having
passed 2.5 and 4.5 turns at d = 60 um, below the kit's least for those turns, with no violation (run D1i).

The innermost flat must also hold the inner end's via square, which needs d of at least w / (sqrt 2 - 1). This is
below the kit's least for every w and s that tests/test_ind.py tries, and the generator takes the larger of the two.

## 3 Extraction and LVS

### 3.1 The kit's device

signoff's LVS and kpex read the spiral with the kit's KLayout LVS deck, kpex with its own copy of it, as the kit's
device inductor, with the terminals LA, LB and substrate and the parameters w, s, d and nr_r. Inside IND the metal
belongs to no net, so kpex extracts no wiring there. It extracts the leads and port B's TopVia2 array, which lie outside
IND.

The deck measures w as the least width and s as the least space of the TopMetal2 within the marker, and nr_r as the
number of TopMetal2 polygons. It takes d as the core's width along the edge opposite the ports, less 2 w at nr_r = 1.
For the kit's own PCell this is the inner diameter. Here it is the winding's outer width less 2 w, so the netlist's d is
not the drawn d of section 5.1. The deck compares w, s and d between layout and schematic within 5 %, and nr_r not at
all. The table gives the values of the netlists.

| cell | w | s | d | nr_r |
|---|---|---|---|---|
| ind_0n8 | 8 um | 2 um | 95.49 um | 1 |
| ind_1n | 6 um | 2 um | 89.83 um | 1 |

`arnside.draw.ind.deck_params` computes these values from the floor plan, and the model's reader measures them again
on the GDS. The schematic places xschem/spiral_model.sym, the project's symbol of the kit device's call, which
ind_0n8's netlist writes as `XL1 A B VSS inductor w=8u s=2u d=95.49u nr_r=1`.

### 3.2 The model in the netlist

The kit has no inductor model. kpex writes the spiral as a call of inductor, and arnside.pex then reads the drawn
spiral from the GDS, checks the call's w, s and d against its own measure within 1 %, and appends the model's
capacitances and substrate (section 4.4) to the cell as seven elements on the call's nets. A cell of more than one
spiral is refused.

`make models`, part of `make views`, writes the series branch (section 4.3) of both named spirals into
build/ind/inductor.lib as one subcircuit, inductor (LA LB SUB). Each element's value is that of the spiral whose w, s
and d the call carries, within 1 nm. A call of any other geometry stops ngspice with a division by zero, so that no
spiral runs on another's branch. signoff/primitives.toml includes the library through spice.include and names
build/pex/ind_0n8.spice and build/pex/ind_1n.spice as the cells' extracted netlists.

### 3.3 Sign-off

The table gives signoff's checks of the two cells (run S4) and the stand-in LVS (run K1). signoff's pex asks that an
extracted netlist hold at least half of Magic's capacitance. `make lvs-kpex` compares kpex's netlist with the
schematic by arnside.lvs, with W, S and D within 1 % and LA and LB interchangeable, since the deck numbers the ports
by their x.

| check | ind_0n8 | ind_1n |
|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation |
| lvs | 1 device and 3 ports match, "extracted by the kit's KLayout deck, for its inductor" | the same |
| pex | 53.57 fF and 27 resistors of wiring | 43 fF and 17 resistors of wiring |
| `make lvs-kpex` | match, 1 device, 3 nets | match, 1 device, 3 nets |

## 4 The model

### 4.1 Geometry

`arnside.indmodel` reads the spiral from the GDS, not from the parameters. It takes the one IND polygon and the one
TopMetal2 and one TopMetal1 polygon that touch it, and pairs opposite vertices of each contour into a centreline of
straight segments with their widths. It refuses an edge at other than 0, 45 or 90 degrees, a width that steps by more
than 10 nm at a bend, a strip that leaves IND away from its lead, and a TopVia2 outside the two arrays. It measures
the turns, the outer and inner diameters d_out and d_in across flats on the horizontal centre line, and w, s and d as
the kit's deck does.

### 4.2 Inductance

L is computed two ways, and the model uses the second.

The current-sheet expression for an octagon is that of Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions
for planar spiral inductances", in its section on the current-sheet approximation.

    L = mu0 n^2 d_avg c1 / 2 x (ln(c2 / rho) + c3 rho + c4 rho^2),   c1..c4 = 1.07, 2.29, 0, 0.19

Here n is the turns the centreline sweeps, d_avg = (d_out + d_in) / 2 and rho = (d_out - d_in) / (d_out + d_in).

The second is the Neumann sum of Greenhouse, "Design of planar rectangular microelectronic inductors", taken to
45-degree segments. Every segment of the winding and
the underpass is a filament at its metal's mid-height, and L is the sum of the partial self inductances and twice the
mutual inductances of every pair.

    L_self = mu0 l / (2 pi) x (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))

Each mutual inductance is Neumann's integral over the two filaments, by Gauss-Legendre quadrature doubled until it
changes by less than 1e-4. It is zero for perpendicular filaments, and filaments that meet at an end take the closed
form of Grover, "Inductance Calculations".

### 4.3 Series resistance and the ladder

Rdc is the squares of each metal's centreline inside IND, length over width, times its sheet resistance, plus 1.1 Ohm
over the number of vias in the inner array. Port B's array lies outside IND and is left to kpex. Each metal's resistance
rises with frequency as below, with the metal's resistivity taken as its sheet resistance times its thickness t.

    R(f) / Rdc = t / (delta (1 - exp(-t / delta))),   delta = sqrt(rho / (pi f mu0))

The vias take no skin factor. Each metal's Rdc carries its TC1 about 27 C, and the vias carry none.

The subcircuit writes R(f) as a ladder. Rdc per metal and the vias come first, then two skin sections, each an R in
parallel with an L, then the series inductance Lmain. The first section's corner lies at 1 MHz, so that it acts as a
resistor across the band. The second's corner and both resistances are fitted by least squares to R(f) at 0.1, 2.45
and 5 GHz, within 5 %. Lmain makes the series L at 2.45 GHz equal the Neumann sum. In the skin regime R rises as the
square root of the resistivity, so the skin sections take half the metals' mean TC1, an approximation.

### 4.4 Capacitances and substrate

The pi is the single-pi model of Yue and Wong, "Physical modeling of spiral inductors on silicon". Cs joins A and B,
each end has its oxide capacitance Cox to a substrate node, and each substrate node reaches VSS through Rsi in parallel
with Csi.

    Cs   = eps0 eps_ox A_overlap / h_TV2
    Cox  = eps0 eps_ox (A_winding / 2) / z_TM2,   at B plus eps0 eps_ox A_underpass / z_TM1
    Rsi  = rho_sub h_eff / (A_winding / 2),   Csi = eps0 eps_si (A_winding / 2) / h_eff,   h_eff = A_winding / (2 d_out)

A_overlap is the underpass under the winding less the via landing, and A_underpass the underpass outside the winding.
Cs comes to 12.965 aF/um2, against the kit's CATOPMET2 of 13 aF/um2, and Cox to 3.233 aF/um2, the TopMetal2 area
figure of kpex's technology file. Yue and Wong fit the substrate per area to measurements, and this project has none.
The depth h_eff is therefore derived. It makes the two ends' Rsi in parallel equal rho_sub / (2 d_out), the spreading
resistance of an equipotential disc of diameter d_out on a half-space. Rsi Csi is then rho_sub eps0 eps_si, 52.7 ps
for every spiral, so the substrate turns capacitive above about 3 GHz.

### 4.5 Constants

The table gives the model's constants and their sources. PS is the kit's process specification (SG13G2 Process
Specification, Rev. 1.2), cited by section and parameter. The heights are above the silicon under the field oxide,
each the sum of the PS section 2.16 thicknesses below the metal.

| constant | value | source |
|---|---|---|
| TopMetal2 sheet resistance | 11 mOhm/sq | PS 2.13, RSTM2 |
| TopMetal1 sheet resistance | 18 mOhm/sq | PS 2.13, RSTM1 |
| TC1 of TopMetal2 and TopMetal1 | 3800 and 3700 ppm/K, about 27 C | PS 2.13, TC1RSTM2 and TC1RSTM1, T0 = 300 K |
| TopVia2 | 1.1 Ohm per via | PS 2.14, RTV2 |
| thickness of TopMetal2 and TopMetal1 | 3.0 and 2.0 um | PS 2.16, TTM2 and TTM1 |
| TopMetal2 above TopMetal1, h_TV2 | 2.8 um | PS 2.16, TILTM2 |
| bottom of TopMetal2 and TopMetal1, z_TM2 and z_TM1 | 11.23 and 6.43 um | PS 2.16, summed, as kpex's technology file and the kit's sg13g2_beol.lyd25 give them |
| eps_ox | 4.1 | PS Fig. 1.1.1, inter-metal dielectric |
| eps_si | 11.9 | PS Fig. 1.1.2 |
| rho_sub | 50 Ohm cm | PS 2.13, RSBLK |
| octagon coefficients c1 to c4 | 1.07, 2.29, 0, 0.19 | Mohan et al., as section 4.2 |

### 4.6 The two cells' models

The table gives the model of each named cell as `python -m arnside.indmodel` prints it (run M1).

| figure | ind_0n8 | ind_1n |
|---|---|---|
| turns swept, d_out, d_in | 2.495, 111.5 um, 65.49 um | 3.012, 101.8 um, 57.83 um |
| L, Neumann sum | 0.7674 nH | 1.0002 nH |
| L, current sheet | 0.8108 nH | 1.0381 nH |
| Rdc (TopMetal2, TopMetal1, vias) | 1.3293 Ohm (1.0210, 0.2396, 0.0688) | 1.7409 Ohm (1.4986, 0.1200, 0.1222) |
| R(f) at 0.1, 2.45 and 5 GHz | 1.5319, 2.5189, 3.1550 Ohm | 2.0132, 3.3465, 4.2083 Ohm |
| the ladder's R at the same | 1.5320, 2.5184, 3.1554 Ohm | 2.0131, 3.3468, 4.2080 Ohm |
| the ladder's series L at the same | 0.8327, 0.7674, 0.7272 nH | 1.0885, 1.0002, 0.9459 nH |
| Cs | 2.503 fF | 1.400 fF |
| Cox at A and at B | 9.602 and 12.961 fF | 7.932 and 8.474 fF |
| Csi and Rsi at each end, h_eff | 11.747 fF, 4485 Ohm, 26.6 um | 10.729 fF, 4910 Ohm, 24.1 um |

## 5 The search and the two cells

### 5.1 The search

`make ind-search` (`python -m arnside.indsearch`) draws every geometry of a grid through the generator, reads each
back from its GDS, computes its model and keeps those within 150 x 150 um. The grid holds 1.5 to 4 turns in half
turns, w of 6 to 20 um in steps of 2 um, s of 2 and 3 um, and d from the least the rules allow in steps of 4 um up to
150 um. For each cell the search takes the greatest Q at 5 GHz among the geometries whose L at 2.45 GHz lies within
5 % of the target, half the row's 10 %, as a design margin. L and Q are those of the model's pi with B and VSS
grounded, L = Im(Z) / omega and Q = Im(Z) / Re(Z). data/ind_search.csv holds the 25 geometries within 10 % of either
target and names the chosen ones (run G1). Only w of 6 and 8 um reach either L inside the outline.

The table gives the targets and the chosen geometries.

| cell | target | chosen | L at 2.45 GHz | Q at 2.45 GHz | Q at 5 GHz |
|---|---|---|---|---|---|
| ind_0n8 | 0.8 nH +- 10 %, R at 5 GHz at most 1.2 Ohm | 2.5 turns, w 8, s 2, d 55.49 um | 0.76848 nH | 4.674 | 7.1481 |
| ind_1n | 1.0 nH +- 10 % | 3 turns, w 6, s 2, d 49.83 um | 1.0016 nH | 4.584 | 6.9706 |

### 5.2 The miss of ind_r_0n8

ind_0n8 meets its L but not its series R. Inside 150 x 150 um, 0.8 nH needs about 2.5 turns, which leaves the winding
8 um wide. TopMetal2's 11 mOhm/sq then gives about 1 Ohm at DC, and at 5 GHz the skin effect multiplies it by 2.6,
since 3 um of metal holds 2.3 skin depths. Rdc alone exceeds the row's 1.2 Ohm. Of the 14 geometries of the search
within 10 % of 0.8 nH, the least R at 5 GHz is 3.03 Ohm, at 2.5 turns, w 8 um, s 2 um and d 51.49 um, for 0.722 nH
(run G1). The row needs a larger outline or a winding of both top metals in parallel, and neither is built. The row
stands on signoff/pending with these figures. The architecture's lumped study of the pi-section took the spiral at
1 Ohm, so the loss budget of the sizing (issue 19) must take the spiral's R from this model.

## 6 Rows at four corners

Bench ind (benches/ind.sp) runs on the extracted cells, each driven at A with B and VSS at AC ground. With Z = V(A) /
I(A) it prints L = Im(Z) / omega and Q = Im(Z) / Re(Z) at 2.45 and 5 GHz. The series R is the real part of V(A) over
the current out of B, and the self-resonance lies where Im(Z) first falls through zero between 1 and 200 GHz. A
spiral has no supply, so the corners act on it only through their temperature, 27 C at tt, 85 C at ss_hot and -40 C
at ff_cold and ss_cold, by the metals' TC1 on its resistance. ff_cold and ss_cold therefore agree in every digit.

The table gives the three rows of signoff/primitives.toml (run S4).

| row | figure | tt | ss_hot | ff_cold | ss_cold | limit | state |
|---|---|---|---|---|---|---|---|
| ind_l_0n8 | ind_0n8's L at 2.45 GHz | 0.7688 nH | 0.7754 nH | 0.7601 nH | 0.7601 nH | 0.72 to 0.88 nH | met |
| ind_r_0n8 | ind_0n8's series R at 5 GHz | 3.260 Ohm | 3.658 Ohm | 2.779 Ohm | 2.779 Ohm | at most 1.2 Ohm | missed |
| ind_l_1n | ind_1n's L at 2.45 GHz | 1.0020 nH | 1.0110 nH | 0.9902 nH | 0.9902 nH | 0.9 to 1.1 nH | met |

The table gives the bench's other figures (run S4), the two cold corners in one column.

| cell | figure | tt | ss_hot | ff_cold and ss_cold |
|---|---|---|---|---|
| ind_0n8 | L at 5 GHz | 0.7325 nH | 0.7371 nH | 0.7273 nH |
| | Q at 2.45 and 5 GHz | 4.514, 6.943 | 4.097, 6.231 | 5.153, 8.079 |
| | series R at 2.45 GHz | 2.610 Ohm | 2.901 Ohm | 2.260 Ohm |
| | self-resonance | 59.78 GHz | 59.77 GHz | 59.78 GHz |
| ind_1n | L at 5 GHz | 0.9527 nH | 0.9589 nH | 0.9456 nH |
| | Q at 2.45 and 5 GHz | 4.393, 6.730 | 4.004, 6.058 | 4.986, 7.798 |
| | series R at 2.45 and 5 GHz | 3.495, 4.369 Ohm | 3.869, 4.889 Ohm | 3.042, 3.739 Ohm |
| | self-resonance | 60.06 GHz | 60.05 GHz | 60.07 GHz |

L rises by 2 % from -40 C to 85 C. A larger R moves the skin sections' corners up, so they keep more of their
inductance at 2.45 GHz. The self-resonance is that of the lumped pi, which no measurement checks, and lies far above
the band.

## 7 Second calculations and tests

Each of the model's figures is compared once with a hand calculation or a second simulation. The table gives each
check with its tolerance and result.

| check | first | second | result | test |
|---|---|---|---|---|
| partial self inductance of one bar, 100 x 8 x 3 um | the code | 68.75 pH by hand | within 1e-6 | tests/test_indmodel.py `test_bar_self_inductance_by_hand` |
| current sheet, 2 turns, d_out 100 um, d_in 60 um | the code | 0.4790 nH by hand | within 1e-6 | `test_current_sheet_by_hand` |
| mutual inductance | the quadrature | Grover's parallel filaments, the collinear closed form, the meeting closed form against offset filaments | within 0.1 % | `test_parallel_filaments_against_grover` and the three tests after it |
| L two ways, synthetic spirals of 1.5, 2.5 and 4.5 turns (w 8, s 2.1, d 60 um) | Neumann sum | current sheet | +1.23, -4.05 and -4.31 % (run T1), within 5 % | `test_neumann_sum_against_current_sheet` |
| L two ways, drawn spirals | Neumann sum | current sheet | section 8.1 | tests/test_indsearch.py `test_l_two_ways_within_5_percent_on_drawn_spirals` |
| Rdc of synthetic spirals | the model | squares times 11 and 18 mOhm plus 1.1 Ohm over the vias, by hand | 0.8894, 1.4060 and 1.5124 Ohm, equal in four digits (run T1), within 2 % | `test_rdc_by_hand` |
| skin factor at 5 GHz | the code | 2.57302 for TopMetal2 and 1.91690 for TopMetal1 by hand | within 1e-5 | `test_skin_factor_by_hand` |
| the ladder in ngspice, synthetic 2.5 turns | R at 0.1, 2.45 and 5 GHz, 1.6213, 2.6691, 3.3457 Ohm | R(f), 1.6212, 2.6695, 3.3453 Ohm | within 5 %, and L at 2.45 GHz within 1 % of the Neumann sum (run T1) | `test_series_branch_simulated` |
| the pi in ngspice | Z at 2.45, 5 and 20 GHz | the closed form | within 0.1 % | `test_pi_simulated_against_closed_form` |
| TC1 in ngspice | R at 77 C | Rdc per metal with its TC1 | within 0.1 % | `test_temperature_through_tc1` |
| Cs and Cox per area | the model | CATOPMET2 and kpex's TopMetal2 figure | within 1 % | `test_capacitances` |
| the deck's w, s and d | kpex's call at 2 and 1.5 turns | `deck_params` | within 1 % | tests/test_ind.py `test_kits_deck_measures_deck_params` |
| bench ind at 2.45 GHz, tt, ind_0n8 | L, Q, R of run S4 | the closed form with port B's array added | +0.04, -0.81, +0.89 % (run T2), within 3 % | tests/test_indsearch.py `test_bench_l_q_and_r_at_2g45_against_the_closed_form` |
| the same, ind_1n | L, Q, R of run S4 | the same | +0.04, -0.69, +0.74 % (run T2), within 3 % | the same |

The bench check is tight enough to catch a factor of 2. It cannot tell A and B apart, as the issue asks, since the
spiral is nearly symmetric at 2.45 GHz. Exchanging the two ends' Cox moves the closed form's L by 0.01 % and its Q by
0.1 % (run T2), and the via array of port B stands in series either way. No check holds the two ports apart, since
both LVS comparisons take LA and LB as interchangeable, and a swap changes the spiral's figures as little. The table
gives what else each test file holds (run T1).

| file | what it holds |
|---|---|
| tests/test_ind.py | each refusal just past its rule and each limit drawn, the kit's least d by hand, the winding's widths, spaces and grid, the leads and recognition layers, and `deck_params` against the drawn core |
| tests/test_indmodel.py | the reader's refusals of broken drawings and of garbled, empty and missing files, the checks above, the library's choice of branch in either order and a call just past its match, and the command line |
| tests/test_indsearch.py | the search's choice of the greater Q in either order and within its L margin, the named cells as its choice, and the checks above |
| tests/test_ind_views.py | the named cells as their table rows, the netlist's call with the deck's values, the xschem views, the size route's files and model, and its refusals and failed writes leaving no file |
| tests/test_lvs.py | the spiral against the kit's device, its ports swapped, its sizes at the 1 % tolerance, its substrate swapped, and another model refused |
| tests/test_pex_mos.py | the shunt elements added inside the cell, a call that differs from its drawing, a GDS with no spiral, and two spirals in one cell refused |

## 8 Special cases

### 8.1 L two ways at half turns

On drawn spirals of 2.5 and 4.5 turns the Neumann sum lies more than 5 % below the current sheet, -6.34 % and -5.77 %
at w 6 um, s 2 um and d 60 um (run T2). Both stand as listed misses in tests/test_indsearch.py, whose reason gives
5.3 to 6.3 %, and so does ind_0n8's own geometry. The same test passes 1.5 turns (w 6, d 60 um, -1.62 %), 3 turns at ind_1n's geometry (-3.65 %) and
1.5 turns at w 10 um and d 80 um (+0.44 %). ind_0n8 itself, at 2.5 turns, lies 5.35 % below (section 4.6). The
current-sheet expression takes an ideal winding of the swept turns and no underpass. At half turns the underpass
crosses the opening up to the top flat, and the test gives the Neumann sum's count of its current against the
winding's as the cause. The model uses the Neumann sum, and no measurement yet tells which of the two is closer.

### 8.2 Port B's via array in the bench's R

The model leaves port B's TopVia2 array, outside IND, to kpex, and the bench on the extracted cell includes it. It
adds 1.1 Ohm over its via count, as much as the inner array's share of Rdc in section 4.6, and the leads add a few
mOhm more. The bench's series R therefore lies above the model's R(f), and the second calculation of section 7 adds
the array.

### 8.3 The ladder's series L falls with frequency

The skin sections' inductances stand in series with Lmain and fall as their resistances take over. The ladder's L
equals the Neumann sum only at 2.45 GHz, lies above it below 2.45 GHz and below it above (section 4.6). The L rows
are read at 2.45 GHz. A figure read at another frequency carries this slope, as the bench's L at 5 GHz does.

### 8.4 The library's match

The library takes a call as a spiral's when its w, s and d each lie within 1 nm of the spiral's, a fifth of the 5 nm
drawing grid, and runs a branch only when exactly one spiral matches. A call one grid step off any of the three, or
halfway between two spirals one step apart, stops ngspice (tests/test_indmodel.py
`test_a_call_off_the_spirals_grid_points_stops_ngspice`).

## 9 Runs

The figures come from the runs in the table.

| run | what ran |
|---|---|
| S4 | `signoff run signoff/primitives.toml` in the working tree after commit 0a33015 with issue 18's changes, not yet committed. It ended in `SIGNOFF OPEN primitives`, with drc 13 of 13 and pex 13 of 13 passed, lvs passed on ind_0n8 and ind_1n, and spec 9 of 11, where ind_r_0n8 and esd_onset fail, both on signoff/pending (build/signoff/primitives/report.json, spec/values.csv and spec/ind/CORNER/run.log) |
| M1 | `python -m arnside.indmodel build/gds/CELL.gds CELL OUT --name inductor` for each cell, on the GDS that S4 read |
| G1 | `python -m arnside.indsearch data/ind_search.csv --jobs 6`, the recipe of `make ind-search`, at commit b954ced, into data/ind_search.csv, whose header names the commit |
| K1 | `make lvs-kpex` on S4's kpex netlists, both spirals matching with 1 device and 3 nets |
| D1i | the kit's KLayout DRC deck (run_drc.py with --no_density, main and extra rule sets, recommended rules on) on 18 drawings of the generator, made by its author before the substrate tie was added, whose logs were kept outside the repository. They were 1, 1.5 and 2 turns at w 6, s 2.1 and d 60 um, then 1, 1.5, 2.5 and 4.5 turns at the kit's least d for their turn count at w 6, s 2.1 and at w 2, s 2, then the limits w 29.995 um, d 355.85 um and 10 turns, 3 turns at w 7.005, s 2.005 and d 120.01 um, 2.5 and 4.5 turns at d 60 um, and 2 turns at s 1.95 um. All passed with no violation but the last, which the deck flagged TM2.b. Their winding, underpass, vias and recognition layers equal the generator's present drawings of the same values, by an XOR of each layer |
| T1 | `build/venv/bin/python -m pytest -q` at commit b954ced's tree: the whole suite, 1463 passed and 3 listed misses, two of them the L misses of section 8.1 (the third is kpex's wiring against Magic's, doc/swfet.md); ind_0n8's own L miss was listed after that run |
| T2 | `arnside.indmodel.model` on the drawn spirals of `test_l_two_ways_within_5_percent_on_drawn_spirals`, the reference of `test_bench_l_q_and_r_at_2g45_against_the_closed_form` computed as that test computes it against S4's run.log at tt, and the closed form of ind_0n8 with its two ends' Cox exchanged |
