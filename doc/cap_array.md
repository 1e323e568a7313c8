# Sampling capacitor

The held node of the column slice is sampled onto 50 fF of cap_cmim, built as
two units of 25 fF that stand side by side (cap_array). Two units rather than
four keep a dropped unit visible in the noise row (design review, R3). Each
unit (cap_unit) is one device from the kit's Magic generator for cap_cmim, with
`guard 0` so that it stays a cap_cmim and does not become a cap_rfcmim.

## Unit

The cap_cmim model of the PDK's ngspice capacitor library gives 1.5 fF/um2 of
area capacitance and 0.04 fF/um of sidewall at the typical corner. A square of
4.00 um reaches only 24.64 fF, so we take 4.03 by 4.03 um:

| Part | Capacitance |
|---|---|
| area, 16.24 um2 | 24.36 fF |
| MIM sidewall, 16.12 um of perimeter | 0.64 fF |
| one unit | 25.01 fF |

The generator draws the MIM with a Metal5 bottom plate that encloses it by
0.6 um (MIM.c) and a TopMetal1 top plate set 0.2 um inside the MIM edge. The
plates are joined through a 2 by 2 grid of TopVia1 cuts. The unit measures
5.23 by 5.23 um.

## Array

The two units are placed at a pitch of 4.63 um, which leaves the MIM space of
0.6 um (MIM.b) between them. Their bottom plates overlap into one Metal5 sheet.
The two top plates would stand 1.0 um apart, under the TopMetal1 space of
1.64 um (TM1.b), so one TopMetal1 sheet of 8.26 by 3.63 um covers both plates
and the gap between them.

| Cell | Footprint | Area |
|---|---|---|
| cap_unit | 5.23 by 5.23 um | 27.35 um2 |
| cap_array | 9.86 by 5.23 um | 51.57 um2 |

The array leaves 2.14 um of the 12 um slice pitch. It holds only Metal5, MIM,
TopVia1 and TopMetal1, so it can be placed over the buffer devices. In the
slice the bottom plate is VSS and shields the held node from the devices below.

## Ports

Both cells carry the same ports, labelled on metal in the cell itself. The
origin is the lower left corner of the Metal5 sheet.

| Port | Plate | Layer | Place in cap_array |
|---|---|---|---|
| TOP | MIM top plate, the held node | TopMetal1 | the whole sheet, x 0.8 to 9.06 um, y 0.8 to 4.43 um |
| BOT | bottom plate, VSS | Metal5 | the left border, x 0 to 0.6 um, full height |

The slice has to bring both nets down outside the MIM:

- TOP leaves on TopMetal1 past the Metal5 edge and drops through a TopVia1 onto
  a separate Metal5 island. Magic keeps such a TopVia1 at least 1.17 um from
  the MIM contact.
- A Via4 to BOT must stay 0.81 um from the MIM in Magic's rules, which is more
  than the 0.6 um border, so the slice widens the Metal5 where it lands.

## Capacitance

The extracted netlist holds the two cap_cmim devices and Magic's wiring
capacitance, and a 1 MHz AC run with BOT grounded gives the capacitance seen
at TOP. Results at 27 C:

| Quantity | cap_typ | cap_bcs | cap_wcs |
|---|---|---|---|
| two units, model only | 50.01 fF | | |
| wiring, TOP to BOT | 0.53 fF | | |
| wiring, TOP to substrate | 0.85 fF | | |
| TOP with BOT and substrate grounded | 51.39 fF | 46.52 fF | 56.27 fF |

The MIM's own sidewall adds 0.64 fF per unit and 1.29 fF to the pair. The
wiring figures are plain capacitors in the extracted netlist, so they do not
move with the corner. BOT carries another 1.20 fF to the substrate, which is
on the same net in the slice.

The figures come from these commands, run from the project root:

    signoff run signoff/slice.toml --only drc,lvs,pex -v --out build/signoff/cap
    mkdir -p build/cap_ac
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cap_ac/
    cd build/cap_ac && PDK=ihp-sg13g2 ngspice -b cap_array_ac.sp

with this deck as build/cap_ac/cap_array_ac.sp (cap_bcs or cap_wcs in the
.lib line for the other columns):

    cap_array capacitance at 1 MHz
    .lib cornerCAP.lib cap_typ
    .include ../signoff/cap/netlists/cap_array.spice
    x1 top 0 cap_array
    vtop top 0 dc 0 ac 1
    .control
    ac lin 1 1meg 1meg
    print -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
    .endc
    .end

## Sign-off

Both cells pass drc, lvs and pex in signoff. Its drc runs the kit's KLayout
deck together with the extra rule set, which holds MIM.a to MIM.h. The kit's
run_drc.py on the cap_array GDS (`--no_density`) also reports no violation,
and Magic's DRC finds none in either cell.
