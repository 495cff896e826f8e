# Failures met on filter_ac and settle (helper fs)

1. **filter_ac read its own step.** The ideal filter of the netlist's counts, read with the old
   windows, printed 0.12 mV of offset and -0.012 dB of DC gain. Cause: the tone window opened
   3.5 us after the DC step, and the pole pair (radius 0.803 a period, tau 0.46 us) leaves about
   1e-4 of a 0.3 V step there; its tail went into the fit's DC term (the offset) and from there
   into the DC gain. Fix: the offset in a window of its own before any input; the DC level and
   the tones start together, at phases that put the ideal filter's steady state at rest at the
   start, so the ideal has no free response at all. The ideal now reads back within 3e-6 dB.
2. **A start without those phases is slow to clear.** For a filter with coefficients 0.05 to
   0.2 % off the ideal (as a circuit is), tones started at zero phase on a 0.1 V DC level read
   0.26 dB off in a 2 us fit window opened 1 us after the start, and still 0.004 dB off after
   3 us. With the solved phases the same filter reads within 0.001 dB after 1 us: the bench
   waits 1 us and fits 2 us (4.76 us in all, against 9.5).
3. **A zero-transient start was impossible at the old levels.** With 0.2 V of DC and two
   0.1 V tones the steady state cannot pass through rest: the tones move y by at most 0.17 V
   against the DC level's 0.2 V. Fix: 0.1 V of DC with the two 0.1 V tones.
4. **An offset window 0.4 to 1.0 us after reset reads 75 % of an offset.** An offset builds up
   from reset through the filter's own step response (reset holds both outputs at vcmo). Fix:
   the window is 0.8 to 1.4 us after reset, where it reads 99 %.
5. **settle's single step was not the worst period.** The full-scale step's own period settles
   in 24.1 ns at tt; a period with v1 near its peak, pulled by integrator 2's sampling
   capacitor (about 0.2 V of disturbance against 0.16 V), takes 28.7 ns (36.8 at ss_hot,
   where the old bench read 32.0). Fix: every period of
   a step sequence that reaches both of v1's peaks (-0.39 and +0.42 V) is judged, against an
   absolute band (0.1 % of v1's full-scale step, 0.16 V) and the end-of-phase value.
6. **A relative band cannot judge a period with no step.** Near v1's peak the per-period step
   falls to a few mV, and a band relative to it would shrink to microvolts. Fix: the band is
   relative to v1's full-scale step (--step-fs), as the old bench's 0.16 V step gave it.
7. **A known answer built with the jump at the edge sample moved the disturbance estimate.**
   In the reordered settle case, v1 at the edge instant still held the previous period's value,
   0.42 V from the final, and the residual estimate took it as the disturbance. Fix: the
   disturbance is read strictly after the edge.
8. **The settle cases were 2.6 MB each** at a 0.1 ns grid over 14 columns. Fix: a 0.2 ns grid
   only in the judged phases, 5 ns elsewhere: 136 kB each.
