# The placement scripts that drew the leaf cells

cells/*.sch were first a grid of unwired symbols with a label on each pin. The scripts here drew each cell as a
schematic with wires (devices placed by topology, wires for local nets, labels for ports and shared nets) and
wrote the first wired version of every cells/CELL.sch: draw_CELL.py places the devices and wires (sch.py holds the
placing and wiring helpers and refuses a pin on another net's wire, an unconnected pin or a net in pieces),
notes.py and pfd_notes.py hold the cells' comments as they were at the drawing, compare.py checks that two
netlists hold the same devices with the same terminals and nets (the local nets mapped through the devices'
terminals), render.py draws xschem's SVG of a cell to a PNG with Pillow.

The drawn cells/*.sch are the sources from then on, edited in xschem like any schematic; these scripts are kept as
the record of how they were generated, not run by any target. Running one again needs the grid-style schematic
of its cell in orig/CELL.sch (from the project's history: `git show 6539463:cells/CELL.sch`, or the later grid
version of a cell redesigned since) and would write its cell's comment as it stood at the drawing, so a rerun
must take the current comment from cells/CELL.sch. draw_pfd.py draws the PFD's second topology from
pfd_intended.spice, the netlist it was designed as.
