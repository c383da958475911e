# cp: the replica match loop rang with its node at high impedance

Seen (pfd + cp against a vctl source, tt, code 7, fb 10 ps late): with the replica's node rep compared with vctl
and nothing else on rep, the match loop (A1 -> trim of vbp -> replica source -> rep) rang at about 0.8 GHz and
still swung rep by 80 mV pk-pk 8 ns after start-up with Cc = 50 fF on A1's output; 150 fF and 200 fF only slowed
the ringing (15..27 mV pk-pk at 7 ns), and the charge per cycle into vctl moved with Cc (0.38, 0.35, 0.33 fC):
the pump never settled.

Cause: rep is the meeting point of two current sources (hundreds of kOhm, about 1 fF), so the loop gain after A1
is the replica's intrinsic gain (some 25) times A1's; with the dominant pole at A1's output, the unity-gain
frequency lies above rep's own pole. A capacitor on rep instead would make rep lag vctl while the DLL moves it
and add current in the direction vctl moves (the first cut's failure).

Fix: rep joins dum (held at vctl by the follower A2) through an always-on pass gate (rvt nfin 1, l = 336n), and
A1 compares rep with dum: the pass gate lowers rep's impedance (loop gain and rep's pole), the replica's
imbalance current flows into dum, and the steered currents still never pass through it. With Cc = 50 fF the
loop settles in about 3 ns without ringing.
