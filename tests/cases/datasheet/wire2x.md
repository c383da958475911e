# Every margin at doubled wire loads

- At 0.15 fF (the locked corners): test run A.
- At 0.3 fF (every wire load doubled): test run B.

| row | corner | limit | 0.15 fF | margin | 0.3 fF | margin | change | source | status |
|---|---|---|---|---|---|---|---|---|---|
| err | tt 0.70 V 25 C | <= 5 ps | 2.5 | +50.0 % | 5.2 | -4.0 % | +2.7 (-54.0 points) | schematic | **FAILS with doubled loads** |
| err | ss 0.665 V 100 C | <= 5 ps | 4.1 | +18.0 % | 4.5 | +10.0 % | +0.4 (-8.0 points) | schematic | met at both |
| bw | tt 0.70 V 25 C | >= 15 MHz | 18 | +20.0 % | 17.1 | +14.0 % | -0.9 (-6.0 points) | model | met at both |
| bw | ss 0.665 V 100 C | >= 15 MHz | 16.2 | +8.0 % | 16.8 | +12.0 % | +0.6 (+4.0 points) | model | met at both |
| flow_drc | tt 0.70 V 25 C | <= 0 | 0 | +0 (limit 0) | none |  |  | layout | no figure at 0.3 fF |
