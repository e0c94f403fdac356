# CMFB diode and controlled sinks

One revision drew the controlled sinks as 3u/5u and the CMFB diode as 3u/10u, taking the length
ratio for a factor of two. At slow_cold and code 0 the biquad's outputs then sat at 0.47 V. The
diode current had reached the whole tail current of the difference pairs, because the real ratio
was only 1.2 and the loop ran out of range.

The controlled sink is again two fingers of the diode (6u/5u with `ng=2` against 3u/5u). The same
operating point at slow_cold and code 0 now puts the outputs at 0.41 V.
