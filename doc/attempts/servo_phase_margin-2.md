# servo_phase_margin, attempt 2: A1's zero with a larger parking capacitance

Tried (copies of commit 47c0a37's tree, design runs): attempt 1's cell with Cdm on dum raised from 100 fF to 300 fF
and to 500 fF x cscale, so that dum slews less while a half pumps alone and A1's proportional path moves the source
current less in the pump-currents deck's window.

Figures (schematic; `python3 tools/pump_mc.py --pump cells/cp.spice --compliance 5,6,7,8,9,10,11,12 --corner C`,
nominal, 20 mV grid): with 300 fF, tt codes 5 .. 11 within 0.13 .. 0.53 V and code 12 0.19 .. 0.39 V, but at
ff_0p735v_0c every code's up current 5 to 7 % over its down current (ranges 0.04 V wide at 0.53 .. 0.59 V); with
500 fF, tt 0.13 .. 0.51 V at every code, ff_0p735v_0c still none at codes 6 .. 12 (code 5 0.17 .. 0.57 V). The servo
bench's runs of these copies failed at their start (started without the project's Python environment), so their
margins were not measured. Unmet: the fast corners' compliance.
