# Centre tap regulator settling after the cores start

With 40 pF at each centre tap, the first oscillator bench run of the switching cores read a supply spur of -21.3 dBc at tt, against -36.9 dBc before. The spur was not the ripple. The cores draw less current once they switch than at their operating point at rest, so Vct overshoots to about 0.24 V when they start. The regulator's amplifier (40 uA) then took about 50 ns to pull the 40 pF back to 0.175 V, and the frequency drifted by 4.7 MHz over that time. The ripple run reads its phase from 12 ns to 212 ns and fits only a quadratic drift, so the exponential settling leaked into the ripple term. In the same run, after 60 ns, the frequency moved by about 0.2 MHz peak-to-peak, which is the ripple's own share.

The error amplifier now runs at 240 uA (tail, input pair and mirror six times wider), and Vct settles within about 12 ns of the start, with a 5 mV undershoot. Development runs of 40 to 60 ns at tt in band 8 gave these mean values of ct_a over 4 ns steps:

| Amplifier | 0 to 4 ns | 4 to 8 ns | 8 to 12 ns | 12 to 16 ns | 16 to 20 ns | 20 to 24 ns |
|---|---|---|---|---|---|---|
| 40 uA | 0.199 | 0.244 | 0.237 | 0.223 | 0.210 | 0.200 |
| 120 uA | 0.201 | 0.231 | 0.204 | 0.184 | 0.176 | 0.175 |
| 240 uA | 0.200 | 0.214 | 0.179 | 0.170 | 0.175 | 0.178 |

The 240 uA amplifier costs 0.36 mW. The ringing was not checked by an AC loop analysis, only by these transients and the bench's runs at the three corners.
