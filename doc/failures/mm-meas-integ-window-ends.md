# mm: ngspice's meas integ misread the pump's charge per cycle

Seen: in a held run of the mismatch bench (tt_0p70v_25c, band 6, vctl 0.4277 V, schematic, commit f22edf5) the
charge into the held vctl over two periods, `meas tran ... integ i(vvctl)`, gave -6.18e-17 C a cycle, while the
same integral over each of the two periods gave -6.35e-17 and -7.01e-17 C: the two halves did not add up to the
whole, by about 10 % of the figure. The nominal circuit's balance search then saw charges that did not fall
smoothly with vctl and stopped undecided after three held runs.

Cause: the window's ends fall between the run's time points, and the current into vctl is never quiet there:
the line's eight stages switch all period long and their fine-tune varactors draw spikes of current from vctl.
ngspice's integ takes the nearest time point at each end (on a deck whose ends fall on time points, the halves
add up exactly), so each end adds up to a time step's worth of a spike.

Fix: the bench writes i(vvctl) into its waveform table and integrates it itself (meas/mismatch.window_charge):
the trapezoid rule on the run's own time points, with the current interpolated at each cycle's ends; tested on a
synthetic current with cycle ends between irregular points.
