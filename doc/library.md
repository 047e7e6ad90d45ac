# Layout library

The `tyrmatchcells` package draws matched SKY130 layout in Magic from parameters. Every device is painted from mask types (`nmoslvt` on `ndiff`, `pmoslvt` on `pdiff` in `nwell`, `poly` and the contact types), so the fingers of the two devices of a pair share one diffusion strip. No kit device generator and no kit cell is used. The rule values come from one table, `tyrmatchcells/rules.tcl`, where each value stands beside the name of the kit rule that sets it.

## Loading the package

Start Magic with the kit's startup file, so that the internal grid is 5 nm, and load the package:

```tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

lappend auto_path /path/to/repo/tyrmatchcells
package require tyrmatchcells
```

## Coordinates and results

Every size and coordinate is in micrometres and must lie on the 5 nm grid. `tmc::row`, `tmc::pair`, `tmc::mirror`, `tmc::unit_array` and `tmc::guard_ring` each draw a new cell of the name you give, then place one instance of it in the cell you are editing. The new cell's bounding box starts at its own origin, and the instance is placed with that corner at `-at {x y}` (at the lower-left corner of `-box` for a ring). A name that already exists is refused.

Each procedure returns a Tcl dict whose coordinates are those of the cell you are editing, so you can route to the terminals at once. If you move the instance afterwards, `tmc::translate $result dx dy` returns the same dict moved by dx and dy.

| Key | Contents |
| --- | --- |
| `cell`, `use` | Name of the new cell and of its instance |
| `origin` | Placement point `{x y}` |
| `bbox` | `{x0 y0 x1 y1}` of the placed cell |
| `terms` | Dict from net name to a list of `{layer {x0 y0 x1 y1}}` terminal rectangles |

Layers in results are named `li1`, `met1`, `met2`, `met3` and `met4`, which Magic also accepts for painting. Every net is labelled in the new cell as a port, so an extraction of the cell alone names its nets.

## Limits

Besides the kit's rules, the library refuses sizes far beyond what a circuit needs, so that a mistyped value stops with a `tmc:` error before Magic draws anything. Without these limits, a value such as `-w 1e9` crashes Magic and loses your session. The limits have their own small table at the end of `tyrmatchcells/rules.tcl`.

| Limit | Largest value |
| --- | --- |
| Finger width W | 100 um |
| Gate length L | 20 um |
| Gates in one row | 500 |
| Rows of units in one unit array | 100 |
| Side of a ring or via stack | 1000 um |
| Any coordinate, from the origin | 100000 um |

A size that is not a number, such as `1,0` or `NaN`, is refused, and so is an empty cell name or an empty net name. A count, such as the ratio of a mirror, must be written as a plain whole number, so `1.5`, `1e9` and `0x2` are refused.

## Rows

```tcl
set row [tmc::row prech -type p -w 0.6 -l 0.35 -pattern DPPD|DQQD \
    -gates {P PB Q QB D VDD} -sd {VDD VDD X VDD VDD VDD VDD Y VDD VDD} -at {0 0}]
```

A row is one strip of gates in the order of `-pattern`. Each letter is one gate, and `-gates` maps each letter to its net. A `|` breaks the diffusion at that place, and each piece gets its own end diffusions. `-sd` lists the net of every diffusion from left to right, one more per piece than there are gates in it. `-type` is `n` (nfet_01v8_lvt) or `p` (pfet_01v8_lvt, with an n-well over the whole row). `-w` is the width of each finger and `-l` the gate length. W below 0.42 um, and L below 0.35 um for the p type, is refused.

Every diffusion carries a column of licon with local interconnect, and every gate reaches a poly contact above the strip. The gate pitch is the larger of 0.48 um and L + 0.28 um, so that neighbouring poly contact pads keep their spacing. `-form` chooses how the nets are joined. The compact form, the default, joins each net on metal 1 bars within the row. The full form (`-form full`) joins each net on metal 2 tracks that run the whole width of the row, and is what mirrors and unit arrays use. An option of one form is refused in the other, and so is a `-form` other than `compact` or `full`.

### Compact form

Each net is joined by a metal 1 bar that runs from its first contact to its last. Diffusion bars lie over the strip, on levels counted down from its top, and continue below the strip when the levels over it run out. The top of the first level is 0.08 um above the diffusion. A diffusion column has its mcon at the level of its net's bar and is carried down in local interconnect to a bar below the strip. Gate bars lie above the gate contacts, on levels counted up from the contacts, and each gate contact is carried up in local interconnect to its bar. Every bar is 0.29 um high, the least that lets the pad of a single contact meet the metal 1 area rule, and the levels are 0.43 um apart. Neighbouring gates of one net are joined in poly and share one contact in the middle of the run, also across a break in the diffusion. With `-unit N` a run is cut into units of N gates from its first gate, each with a contact of its own; `tmc::pair` draws with `-unit 2`, so that every two-finger unit keeps its own contact and the layout check's swapped-unit case can move one unit's contacts.

With `-columns short`, a diffusion is contacted only where its bar's mcon lies: one licon as near the mcon as the diffusion allows, and local interconnect just long enough to cover both and meet the area rule. A bar then crosses the diffusion of other nets but not their local interconnect. In the sense amplifier it took the NMOS latch row, extracted alone with its ring, from 6.72 to 5.90 fF, and the whole cell from 30.8 to 28.7 fF (`signoff extract`, `checks/wiring.tcl`, 2026-12-25). Each diffusion then has one licon instead of a column of them, so its contact resistance is higher; the extraction here takes no resistance, so that cost is not in those figures. `-columns full` is the default, and `-columns` is refused in the full form.

`-below NETS` contacts the gates of these nets below the strip instead of above it, with their bars on levels counted down from the contacts, as a mirror image of the gate side above. It is refused while any diffusion bar falls below the strip. `-join NETS` names nets that are both on gates and on diffusions, as the two nodes of a cross-coupled pair are, and draws each of them as one bar on its gate side: its diffusions reach that bar in local interconnect from the edge of the strip that faces it, and it gets no diffusion bar. A joined diffusion must keep the local interconnect space from every gate contact of another net on its side, which two-finger units give, since their contact sits over their own drain; single gates beside a joined diffusion are refused. The NMOS latch pair of the sense amplifier is drawn with `-below XB -join {X XB}`: X is one bar above the row and XB one bar below it, each the length of the pair, where each had a diffusion bar over the strip, a gate bar and a metal 2 riser between them. Extracted alone with its ring the row fell from 5.90 to 5.13 fF with the risers left out of both figures, and the whole cell from 29.0 to 28.1 fF (`signoff extract`, `checks/wiring.tcl`, 2026-12-25).

`-sdbottom NETS` counts the diffusion levels of these nets up from the bottom of the strip, so that each such bar is the mirror image, about the middle of the strip, of the bar it would have been from the top. Together with `-below`, it draws a pair as its own mirror image: the sense amplifier's input pair takes `-below BLB -sdbottom Q`, so BL and P lie above and near the top of the strip, and BLB and Q below and near its bottom, at the same distances. Drawn with all four above, BL coupled 0.47 fF to P and BLB 0.14 fF to Q, and with the NMOS latch of the last paragraph the extracted offset without mismatch was 4.6 mV at ff_hot; mirrored, the two couplings are 0.47 and 0.49 fF and that offset is -0.76 to 0.27 mV at the seven corners (`signoff sim signoff/sense_amp.toml offset --samples 0`, 2026-12-25). A bar counted from the bottom that comes within the metal 1 space of one counted from the top is refused. `-alike` keeps one extent across both sides.

Nets take their levels in the order of `-sdtracks` and `-gatetracks`, which by default is the order in which they first appear. Each bar takes the first level, counted from the strip, on which it keeps the metal 1 space from every bar already there, so nets whose contacts do not overlap share a level. `-sdlevels {NET LEVEL ...}` and `-gatelevels` give a net the lowest level that it may take, as a whole number from 0 to 20. The sense amplifier raises the gate X of its PMOS latch with `-gatelevels {X 2}`, so that the two cross-coupling wires pass each other.

Three options group the contacts into bars in other ways:

- `-pads NETS` gives every contact of these nets a pad of its own and no bar, for you to tie, for example an off rail whose pads go to the ring.
- `-segments NETS` gives these nets one bar on each piece of diffusion, for example the two sources of a split pair.
- `-alike {{A B} ...}` gives the whole-net bars of each group one extent, from the first contact of any net of the group to the last, so that the matched nets have bars of one length.

A net in `-alike`, `-pads`, `-segments`, `-sdlevels` or `-gatelevels` that the row does not have is refused, and so is a level that is not a whole number up to 20. Every bar is labelled with its net, because the bars of one net need not meet in the row, and the first label of each net is its port. The terms of a net are its bars on metal 1, and `tmc::bar` picks one of them by side and place (see Routing).

The compact pair of `example_compact_pair` takes about 22 um2 in its ring, against about 38 um2 for the same pair in the full form (`example_npair`).

### Full form

Every diffusion column carries an mcon with a metal 1 strap, and every gate has its own poly contact. Gates are joined on metal 2 tracks above the strip and diffusions on metal 2 tracks below it. The diffusion tracks lie over the strip when all of them fit on it, and below it otherwise. Each track runs the full width of the row and is 0.28 um high, so a via2 can land anywhere on it. `-gatetracks` and `-sdtracks` set the order of the tracks, nearest the strip first. A net may have more than one track. By default each net gets one track, in the order in which it first appears. Every metal 1 column and gate strap runs across all the tracks of its side, so that each track crosses the same wires. Every net is labelled once, as a port on its first track.

With `-stubs own`, each metal 1 column and gate strap ends at the farthest track of its own net instead of crossing every track of its side. This cuts the coupling of a net to the tracks beyond its own, but a net far from the strip then has longer wires than a net near it. `-alike` lists groups of nets whose wires all reach the farthest track of any net in the group, as in `-alike {{DA DB}}`, so that both nets of a matched pair cross the same tracks. `-shields` lists nets, usually a rail, whose wires stop at the net's nearest track on each side. The further tracks of such a net then act as shields between other tracks, and the net's metal 3 strap joins all of them. `-trim` lists nets whose tracks run only from the first to the last contact of the net on that side. A net in `-alike`, `-shields`, `-straps` or `-trim` that the row does not have is refused. Trimmed tracks of a matched pair have one total length only where the pattern gives it, for example the gates and drains of a cross-coupled pair whose A units are outside its B units.

A net that has tracks on both sides (a cross-coupled gate and drain, or an off rail that is also the source) is joined by a metal 3 strap over the row. The straps are spread evenly about the middle of the row, in the order of `-straps` and then of `-sdtracks`.

### Row results

| Extra key | Contents |
| --- | --- |
| `sd_bars`, `gate_bars` | Compact form: the metal 1 bars of each side as `{net {x0 y0 x1 y1}}`, also given as the terms of each net |
| `contacts` | Compact form: `{net {x0 y0 x1 y1}}` of the local interconnect that carries every contact to its bar |
| `sd_tracks`, `gate_tracks` | Full form: lists of `{net {x0 y0 x1 y1}}`, nearest the strip first |
| `diff` | Diffusion rectangles, one per piece |
| `gates` | `{letter {x0 y0 x1 y1}}` for every gate, left to right |
| `pattern`, `pitch`, `form` | The pattern, the gate pitch and the form |

The cell carries the Magic properties `tmc_pattern` (the pattern, with `|` at each break), `tmc_gates` (the letter map) and `tmc_sd` (the diffusion nets).

## Matched pairs

```tcl
set input [tmc::pair sa_input -type n -w 1.0 -l 0.15 -gates {BL BLB} \
    -drains {DA DB} -source TAIL -off VSS -at {0 0}]
```

A pair is a row with the pattern `DAABBBBAAD`. Each device is made of two-finger units with the unit's drain between its own two gates, and every end and A/B boundary diffusion is the common source. The two end dummies have their gate on the off rail (`-off`, VSS for n and VDD for p) and both diffusions on the source. The sign-off LVS drops a dummy only when its gate and both diffusions are on one net, so a pair whose source is not a rail (the tail of an input pair) takes its source as the off net, which keeps the dummy off just as well.

In the compact form the drains take their levels first, nearest the top of the strip, and the sources then take the nearest levels left free. The A and B gates take the first gate levels. The off rail is left as one pad on each dummy gate, for you to tie to the ring with `tmc::tie`. When the source is also the off rail, its diffusions are pads as well. The drain bars of A and B have one extent, and so have the gate bars, so both nets of each matched pair have the same length of metal 1.

In the full form the diffusion tracks are ordered source, A drain, B drain, source, and the gate tracks off rail, A gate, B gate, off rail. Each drain track therefore has the other drain and one source track as neighbours, and both drain tracks have the same length and cross the same wires.

With `-split 1` and two sources (`-source {SA SB}`), the strip is broken at each A/B boundary and every piece gets its own end dummies. The pattern becomes `DAAD|DBBBBD|DAAD`, the A pieces and their dummies sit on SA, and the B piece and its dummies on SB. In the compact form each source has one bar on each of its pieces, which you join above the row, and in the full form the diffusion tracks are SA, DA, DB, SB. Note that SA then carries two pieces' worth of end diffusions and dummies against one for SB. With `-split 2` every unit is a piece of its own, `DAAD|DBBD|DBBD|DAAD`, so both sources carry the same diffusions and dummies, at the cost of one more break. Two off nets, as in `-off {SA SB}`, put the dummies of each piece on that piece's own source, and the B pieces' dummies then take the letter E.

A cross-coupled pair is drawn by naming each drain as the other device's gate, as in `-gates {OUTB OUT} -drains {OUT OUTB}`. In the compact form its bars keep the extent of their own contacts, because each net already has one bar over the outer units and one over the inner ones, and you join each drain bar to its gate bar, for example with a riser of metal 2 (see `example_compact_split`), or you give the pair `-below` one gate net and `-join` both nets, which draws each net as one bar (see Compact form and `example_joined_split`). In the full form the row straps each gate track to its drain track on metal 3, at mirrored places about the middle of the row.

`-form`, `-gatetracks` and `-sdtracks` are passed to the row and replace the orders above. So are `-pads`, `-segments`, `-alike`, `-sdlevels`, `-gatelevels`, `-columns`, `-below`, `-join` and `-sdbottom` in the compact form, and `-straps`, `-stubs`, `-alike`, `-shields` and `-trim` in the full form. Note that the A gates sit beside the end dummies, so the A gate net couples more to the off net than the B gate net does. Where that matters in the full form, give the B gate track one more off-net neighbour than the A gate track, as in `-gatetracks {DI VDD DIB VDD}`.

## Current mirrors

```tcl
set mirror [tmc::mirror bias_mirror -type n -w 1.0 -l 0.5 -ratio 2 -gate IREF \
    -drains {IREF IOUT} -source VSS -at {0 0}]
```

A mirror of ratio 1:N is one strip of two-finger units, each with its drain between its own two gates, like the units of a pair. The reference device A has `-units` units and the output device B has N times as many. The units are laid out as a palindrome, with the A units spread evenly over each half and, when the count is odd, one A unit in the middle, so the centroids of A and B both lie at the middle of the strip. The call above draws `DBBAABBD`, and `-ratio 3` draws `DBBBBAABBBBAABBBBD` with two units. Every diffusion between units and at the ends is the source. The two end dummies have their gate on `-off`, which is the source unless you name another net, and both diffusions on the source, so with the source on a rail they lie wholly on it and LVS drops them.

`-units` defaults to the smallest count that centres the ratio, 1 for an even N and 2 for an odd N. An odd count with an odd N cannot be centred and is refused, as are a ratio or count that is not a whole number of at least 1 and a row past the gate limit.

`-drains` names the reference drain and then the output. Give the reference drain the gate's net, as above, and the row joins the gate track to that drain track with a metal 3 strap, so the mirror is diode-connected in the cell. Give it a net of its own, and the gate is left for you to route, as in a cascode bias. The gate tracks are the off rail and then the gate, and the diffusion tracks the source, the reference drain and the output. `-gatetracks`, `-sdtracks`, `-straps`, `-stubs`, `-alike`, `-shields` and `-trim` are passed to the row.

The result is that of the row, with the extra keys `ratio` and `units`. The `gates` key lists the letter and rectangle of every gate, so you can compute both centroids from it.

## Unit arrays

```tcl
set array [tmc::unit_array pair_units -type n -w 0.84 -l 0.15 -map {ABBA BAAB} \
    -gates {A GA B GB} -drains {A DA B DB} -source S -off VSS -at {0 0}]
```

An array is R rows of C units. `-map` gives one string of C letters for each row, top row first, and each letter is one two-finger unit of that device. `-gates` and `-drains` map each letter to its nets, and every unit has its source on `-source`. Letters are capital letters other than D, which marks a dummy. A map whose rows differ in length, a letter without a gate or drain net, a letter in `-gates` or `-drains` that the map does not use, and an empty map or empty rows are refused.

Each row of the map is drawn with `tmc::row` as its own cell, with a dummy at each end whose gate is on `-off` and whose diffusions are on the source. A row of dummies lies above and below the array, with its gates and diffusions all on `-off`, since it shares no diffusion with the units. The call above draws the rows `DDDDDDDDDD`, `DAABBBBAAD`, `DBBAAAABBD` and `DDDDDDDDDD` as cells `pair_units_top`, `pair_units_row1`, `pair_units_row2` and `pair_units_bottom`, inside a cell `pair_units`. The rows are stacked 0.3 um apart, and a p array gets one n-well over all of them. Every row orders its gate tracks as the off rail, the gates in the order in which their letters first appear in the map, and the off rail again, and its diffusion tracks in the same way from the source and the drains. A row leaves out the tracks of letters that it does not hold.

Each net is joined across all rows by one metal 3 column with a via2 on every track of that net. The columns stand on a 0.63 um grid about the middle of the array, the off rail in the middle and the other nets alternately to the left and right, so the nets of a symmetric map get mirrored columns. A column never lands on a row's own metal 3 strap of another net. When the rows are too narrow for all the columns, the outer columns stand past the row ends, and the tracks of their nets are carried out to them on metal 2 in their own lanes.

| Extra key | Contents |
| --- | --- |
| `terms` | For each net, its metal 3 column first, then the tracks and straps of every row |
| `gates`, `diff`, `sd_tracks`, `gate_tracks` | The lists of every row, top row first |
| `rows`, `patterns` | Row cell names and their patterns, top dummy row first |
| `map` | The map |

Put a guard ring around it as around a row, with `-around [dict get $array bbox]`. The array cell carries the Magic property `tmc_map` with the map, and each row cell carries `tmc_pattern`, `tmc_gates` and `tmc_sd` like any other row.

## Guard rings

```tcl
set ring [tmc::guard_ring sa_pring -type p -around [dict get $input bbox] -net VSS]
```

A ring is a closed band of tap (p-tap for `-type p`, n-tap for `-type n`), with contacts all the way round, and closed local interconnect and metal 1 over it. It is 0.29 um wide unless `-width` says otherwise. `-box` gives its outer edge. `-around` gives instead the box that must fit inside, and the ring is grown around it. An n-tap ring also paints the n-well over everything it encloses and 0.18 um beyond the tap, so the p rows placed inside share that well.

| Extra key | Contents |
| --- | --- |
| `inner` | Inner edge of the tap band |
| `clear` | Box inside which anything can be placed with the ring's spacings met |
| `ring` | The four metal 1 sides, also given as the terms of the net |
| `type`, `net` | `ptap` or `ntap`, and the net |

The cell carries the Magic property `tmc_ring` with the tap type and the net, for example `ptap VSS`.

## Via stacks

```tcl
set stack [tmc::via_stack . -from met2 -to met3 -box {2.0 1.03 2.4 1.31}]
```

A stack fills a rectangle of its lowest layer with as many cuts of each via as fit. With the name `.` it is painted straight into the cell you are editing, and any other name makes a new cell placed on the rectangle. `-from` is `li1`, `met1`, `met2` or `met3` and `-to` a higher metal up to `met4`. The lowest layer is exactly the box. Each higher layer covers the box and also the enclosure that its own rules need around the cuts, so met1 over mcon stands 0.06 um out of the box and met3 over via2 stands 0.025 um out. Note that a stack of the height of a track fits the track exactly.

| Extra key | Contents |
| --- | --- |
| `layers` | `{layer {x0 y0 x1 y1}}` of every layer painted |
| `cuts` | Number of cuts of each via, for example `mcon 4 v1 4 v2 2` |
| `below_area` | Layers whose area in the stack alone is under the kit's minimum, which the wire joining the stack must make up |

## Routing

The routing procedures join placed primitives in the cell you are editing. They take rectangles `{x0 y0 x1 y1}` in micrometres and put every coordinate that they draw on the 5 nm grid. A terminal is given with its layer, as in `[list met1 [tmc::bar $pair sd DA]]`. A wire has the least width of its layer unless you give one, and its ends grow by half a width, so that two wires meeting at a point overlap. The sense amplifier's layout script routes a whole cell this way, and the compact example cells show the usual steps.

| Call | Does |
| --- | --- |
| `tmc::draw met2 {1.0 2.0 1.14 3.5}` | Paints a rectangle and returns it on the grid |
| `tmc::pin met1 GA 1 [tmc::bar $pair gate GA]` | Paints a rectangle and labels it as port 1 of the edit cell |
| `tmc::term $ring VSS met1 2` | Returns the third metal 1 terminal of VSS |
| `tmc::bar $pair sd P end` | Returns a bar of P on the diffusion side (`sd`) or the gate side (`gate`) of a compact row, counted from the left, with `end` for the last |
| `tmc::centre $bar` | Returns the middle `{x y}` on the grid |
| `tmc::span_x $bar`, `tmc::span_y $bar` | Return the width and the height |
| `set pair [tmc::shift $pair 0 1.5]` | Moves the instance and returns its dict moved with it |
| `set pair [tmc::place $pair 0 3.0]` | Moves the instance so that its box is centred on x = 0 with its bottom at y = 3.0 |
| `set pair [tmc::turn_over $pair]` | Turns the instance upside down in its own box and returns its dict mirrored with it |
| `tmc::via 2.0 1.2 met1 met3` | Paints a stack of single vias centred on a point |
| `tmc::line met2 0 1.2 3.0 1.2` | Paints a wire between two points along one axis |
| `tmc::riser met2 4.6 [list met1 $drain] [list met1 $gate]` | Paints a vertical wire at x between two terminals, with a via stack onto each terminal on a lower layer |
| `tmc::runner met3 0.6 [list met1 $left] [list met1 $right]` | Paints a horizontal wire at y between two terminals in the same way |
| `tmc::reach met1 $bar 5.2` | Stretches a terminal along x to reach x and returns the new rectangle |
| `tmc::tie $ring [tmc::bar $pair gate VSS 0] left` | Paints a metal 1 strap from a terminal, inside or outside the ring, to one side of the ring |
| `tmc::tie_dummies $ring $pair VSS` | Ties a compact pair's dummy gate pads to its ring: the end pads sideways, the pads between the pieces of a split pair up |
| `tmc::track_riser 3.1 [list $low $high]` | Paints a metal 3 riser at x joining metal 2 tracks of full-width rows, with a via 2 across each track's height, and returns the riser |
| `tmc::bounds [list $input $nlatch] -axis` | Returns the box around placed primitives, made symmetric about x = 0 with `-axis`, for a ring's `-around` |
| `tmc::ring_margin n` | Returns the margin from a ring's outer box to what it encloses, in um |
| `tmc::on_grid 1.2345` | Rounds a value in um to the 5 nm grid |
| `tmc::size_of $sizes input w` | Returns a key of an entry of a sizes dict, refusing one that is missing |

`tmc::shift`, `tmc::place` and `tmc::turn_over` return a new dict, so assign it back to the variable of the primitive before you route to it. After `tmc::turn_over` every rectangle is mirrored about the middle of the box and still has its lower-left corner first, and the box itself stays where it was.

`tmc::bar` and `tmc::term` refuse a bar or terminal that the dict does not hold. A riser must lie within the x range of both of its terminals, a runner within the y range of both, and a line along one axis, or the wire is refused. Each via stack of a riser stands at the middle height of its terminal, and that of a runner at the middle of its terminal along x. The box of a stack from `tmc::via` is the smallest that holds one cut of every via between the two layers, and it lies along x. A last argument of 1 stands it upright for a vertical wire, and a riser or runner does so itself on a terminal that is taller than it is wide.

`tmc::tie` takes the side as `left`, `right`, `bottom` or `top`. The strap runs at the height of the terminal to a side ring, or over its width to the bottom or top ring, and crosses anything in between. It spans the terminal and the side, so a terminal outside the ring can be tied too, as the sense amplifier ties its NMOS output inverters above the p-tap ring down to the ring's top side. Tie a pad only where no metal 1 of another net lies between it and the ring, as on the end dummies of a pair and, going up, on the inner dummies of a split pair.

## Placing cells together

Keep ndiff 0.34 um from any n-well (difftap.9) and n-wells 1.27 um apart unless they merge (nwell.2a). Both values are in the rule table. A row placed inside a ring's `clear` box meets the ring's spacings. A row alone has no tap, so Magic's full rules flag its latch-up distance (LU.2, LU.3) until it is placed in a ring.

## Example cells

Each procedure has an example cell in `examples/`, with a layout script and a SPICE schematic. `make` builds them, and `signoff run signoff/library.toml` judges their DRC and LVS and holds the area of each to a row of that configuration. An example script is also the quickest way to see how a call is routed to its ring and labelled.

| Cell | Draws |
| --- | --- |
| `example_npair` | ABBA n pair of 4 + 4 fingers of 1.0/0.15 um with end dummies, in a p-tap ring |
| `example_nlatch` | Cross-coupled n pair of 0.5/0.15 um, in a p-tap ring |
| `example_nsplit` | N pair of 0.6/0.2 um split at each A/B boundary, in a p-tap ring |
| `example_psplit` | P pair of 0.42/0.35 um split unit by unit, in an n-tap ring |
| `example_prow` | P row `DPPD\|DQQD` of 0.6/0.35 um, in an n-tap ring |
| `example_via` | One n transistor whose drain and gate tracks rise to metal 3 on via stacks, in a p-tap ring |
| `example_mirror` | Diode-connected n mirror of ratio 1:2, `DBBAABBD` of 1.0/0.5 um, in a p-tap ring |
| `example_array` | Common-centroid 2 x 4 array `ABBA BAAB` of two n devices in 0.84/0.15 um units, with dummy rows, in a p-tap ring |
| `example_compact_pair` | Compact ABBA n pair of 4 + 4 fingers of 1.0/0.15 um with end dummies, in a p-tap ring that its dummy gate pads are tied to |
| `example_compact_split` | Compact cross-coupled n pair of 0.5/0.15 um split unit by unit, with the pieces of each source (P, Q) joined and the latch closed on metal 2, in a p-tap ring |
| `example_mirrored_pair` | The pair of `example_compact_pair` drawn as its own mirror image (`-below GB -sdbottom DB -columns short`), 21.99 um2 |
| `example_joined_split` | The pair of `example_compact_split` with each node one bar (`-below XB -join {X XB} -columns short`), 35.74 um2 against 40.77 um2, since the latch needs no metal 2 to close |

The same configuration runs `examples/benches/npair_balance.spice` on the extracted `example_npair`, with both gates and both drains at equal bias. It prints the difference of the two drain currents and of the two drain capacitances at 1 MHz, and each must stay within its row, so that you can see how much imbalance the drawing adds.

## Checking

The test `tests/layout/test_library.tcl` checks what signoff does not: the result dicts, the cell properties, and the refusal of bad arguments. It builds an n pair and a cross-coupled n pair, a split n pair and a broken p row, each in its own ring, a p pair and a p pair split unit by unit in n-tap rings, and a p strip that holds a feed pair and a cross-coupled pair in series, drawn with `-stubs own`, `-alike`, `-shields` and `-trim`, with via stacks beside them. It builds an n and a p mirror and an n and a p unit array in rings, and a unit array too narrow for its columns. For the mirrors of seven ratios and unit counts, and for the arrays in x and y, it computes the centroid of each device from the gate rectangles of the result and requires them to coincide. It draws compact rows and pairs and checks that every bar spans from the first to the last contact of its net beneath it, that a plain pair stretches only its inner drain and gate bars to the outer ones and a cross-coupled pair stretches none, that `-pads`, `-segments`, `-sdlevels` and `-gatelevels` give the bars and levels they name, and that every bar is labelled. It calls each routing procedure on known rectangles, moves a row with `tmc::shift`, `tmc::place` and `tmc::turn_over` and compares its dict with the instance, and reads the paint of each via stack at its point. It tries the kit's smallest W and L and every library limit with a value just inside, which must draw, and one just past, which must be refused without creating a cell. It writes its cells and `tmc_demo.gds` to `build/layout/test_library/` and ends with a line `N passed, N failed`. Run it through `scripts/magic_batch.sh`, which sources the script under catch, so that an error exits with status 1:

```sh
scripts/magic_batch.sh tests/layout/test_library.tcl
```

## Layout check

Extraction with R and C cannot see a missing dummy or an open guard ring, so `checks/layout_check.tcl` reads the structure of a built layout itself. It runs in Magic on `build/layout/CELL.mag`, finds every subcell that carries a `tmc_pattern` or `tmc_ring` property, and compares each with the cell's structure file. It fails in these cases.

- A row has another number of gates than its pattern, counted from the transistor regions along each diffusion strip.
- An end gate of a row with dummies does not have its gate on the off rail and both of its diffusions on the common source.
- A gate or diffusion is on another net than the pattern gives it. A pair drawn `D BB AA BB AA D` instead of `D AA BBBB AA D` fails in this way, although its gate count and dummies are right.
- A ring's tap (`psubdiff` for `ptap`, `nsubdiff` in n-well for `ntap`) does not form one closed loop around the rows that the file says it encloses, is of the other type, or is not on the listed net.
- A listed row or ring is missing, or the layout holds a row or ring that the file does not list.

A structure file or layout that is missing or cannot be read fails, and so does any error inside the check. The check prints one line for each row and ring, `ok` or `FAIL` with the row or ring and the first problem, and a last line `layout check CELL: PASS` or `FAIL`.

The nets are read with Magic's `getnode` at a point on each gate and each diffusion of a row's own cell, and are named by that cell's labels, which the library puts on every net. The check therefore sees the row as it is drawn, not what the cell above connects to it, so a short made by the routing above a row is left to LVS. A row is read in its own coordinates, so a row that is mirrored or turned upside down where it is placed keeps its pattern from left to right.

`make check-layout` checks the amplifier and every example cell, and fails when any of them fails. It reads the layouts as they are in `build/layout` and remakes nothing, so run `make` first. `make test` runs it after the own tests.

### Checking your own cell

Write `cells/NAME/structure.tcl` beside your layout script, with one `row` line for each row and one `ring` line for each ring, named as you named the cells. Each row gives the pattern with `|` at each break, the net of each letter, the net of every diffusion from left to right, and the letters of the dummies. Leave out `-dummies` for a row without end dummies, such as a single device. Each ring gives its tap type, its net and the rows inside it. The file is read as Tcl that knows only `row` and `ring`.

```tcl
# Rows and rings of my_cell

row my_input -pattern DAABBBBAAD -gates {D TAIL A INP B INN} \
    -sd {TAIL TAIL DA TAIL DB TAIL DB TAIL DA TAIL TAIL} -dummies D

row my_tail -pattern A -gates {A BIAS} -sd {TAIL VSS}

ring my_pring -tap ptap -net VSS -encloses {my_input my_tail}
```

Then build the layout and run the check on it. Add the cell to `CELLS` in the Makefile, so that `make check-layout` checks it too.

```sh
make build/layout/my_cell.mag
LAYOUT_CHECK_CELL=my_cell scripts/magic_batch.sh checks/layout_check.tcl
```

`LAYOUT_CHECK_DIR` reads the layout from another folder, and `LAYOUT_CHECK_STRUCTURE` names another structure file. A cell under `examples/` takes its structure file from its own folder there. The test `tests/test_layout_check.tcl` draws small clean and damaged layouts from `tests/cases/layout_*` and runs the check on each.
