# servo_phase_margin, attempt 1: a zero on each servo's output (A1 and A3)

Tried (cells/cp of commit e6fb105, merged as 47c0a37): each servo's compensation capacitor behind an always-on
nmos_slvt + pmos_slvt pass gate, so that its resistance puts a zero below the loop's crossover: A3's Cc3 500 fF x
cscale behind 4 fins (node zb), A1's Cc 200 fF x cscale behind 1 fin (node za).

Figures (schematic; `signoff sim signoff/patap.toml servo --corner C` on e6fb105, every corner, nominal and the
mismatch bench's 20 seeds): least phase margin 56.0 / 68.0 / 60.0 / 49.4 / 54.2 deg and least gain margin 19.6 /
18.3 / 21.1 / 12.4 / 16.3 dB (tt, ss 100 C, ss 0 C, ff 0 C, ff 100 C): the row met at every corner. The parked
pump's charge per cycle 0.0000 to 0.0003 fC pk-pk.

Not kept: A1's zero let oa follow dum's slew while one half pumps alone, and the pump-currents decks then read the
up current 5 to 7 % over the down one at tt and at both fast corners; the model bench found no compliance there
and failed at those corners (make design-inputs on 47c0a37; the note 'Pump: A1's zero broke the pump's measured
compliance at tt and at both fast corners; A1 went back to its integrator'). A3's zero alone stays in the cell.
