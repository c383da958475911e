# Jitter kicks: one charge for every node was not small everywhere, and a 5 ps step read the kicks wrong

Seen (tt_0p70v_25c, the line at band 6, vctl 0.380 V, 4 GHz, schematic; meas/jitter.py's kick transient in
development, before the settings it has now):
- with 0.2 fC into every kicked node, a kick into the output of the first inverter of the last tap's buffer moved
  fbb by 6.4 ps, where the same charge into a line stage's output moved it by 0.2 to 0.8 ps; 0.01 fC into that node
  moved fbb by 0.20 to 0.32 ps. That node carries 1-fin devices and a fraction of a fF: 0.2 fC swings it by a large
  part of the supply, far outside the linear range that an impulse sensitivity assumes.
- with the transient's largest step at 5 ps (the line's delay decks' step), the same kicks gave stage outputs' gains
  against t4p of 0.98 .. 2.5 and a kick-free reference residual of 26 .. 35 fs, where a 2 ps step gave 1.1 .. 1.6
  and 3.6 .. 15 fs, and rj 0.346 ps against 0.271 ps.

Cause: the sensitivity of a node is its shift per charge in the limit of a small charge; a node's own capacitance
sets what "small" is. An edge's crossing read between 5 ps steps moves by tens of fs with the step's placement,
which is as large as a small kick's shift.

Fix: a charge for each node (KICK_Q_C: 0.1 fC on the line's stage outputs, 0.01 / 0.05 / 0.2 fC on the buffer's
three nodes), each checked to move fbb by under 1 ps and in proportion to the charge (0.1 against 0.2 fC on t2p,
t4p, t7p: twice the shift within 1 to 3 %); the kick transient at a 2 ps largest step (MAX_STEP_S).
