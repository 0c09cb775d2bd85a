# Jitter budget at 800 MHz

## 1. Method

The integrated jitter is an estimate built from sensitivities simulated in transient and device noise from .noise at bias points. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of a noiseless run is never read as random jitter. bench/jitter.py runs the estimate inside bench model at tt and prints jitter_rms_ps with the share of each source. The other corners print nothing for it, because the limit applies at the typical corner only.

The ring's impulse sensitivity function (ISF) is taken from charge kicks. The ring and vbias are released from the reset snapshot with the tap loads of the tuning run, in the band whose mid-window frequency is nearest 800 MHz and at the control level that gives 800 MHz. A settling run lets them settle for 200 ns after release at a 50 ps step ceiling. The kick run restarts from the settled node voltages with trap integration at 200 time steps a period and injects 20 kicks of 2 fC (5 ps ramps, 10 ps flat) into ph0, 2.05 periods apart, so the kicks fall at 20 phases spread over the cycle. The edge times of all nine taps are fitted by least squares as one period with a slow drift, an offset per tap and a time step at each kick. Edges within 1.5 periods after a kick are left out. Each step gives the excess phase of its kick (advance positive), and the ISF per unit charge is a Fourier series to the 7th harmonic through the 20 points. q_max is vdd times the capacitance of ph0, taken from an AC run at each bias point.

The stage noise is read with the ring held at 12 points of one unkicked cycle. The nine taps and both bias lines are held by sources at the transient's voltages, and .noise gives the noise current into the source that holds ph0 from 10 kHz to 1 GHz, so only the devices of ph0's stage contribute. The white part is the density at 1 GHz less the flicker there, and the flicker part is each device's own 1/f density as ngspice reports it. With g(x) = Gamma(x)/q_max and a mean over the cycle, the excess phase density of the free ring is

    S_phi(f) = 9 [ <g^2 S_white> + sum over devices <g sqrt(S_flicker,d)>^2 ] / (2 pi f)^2,   L(f) = S_phi(f)/2.

This is the cyclostationary form (Gamma_eff = Gamma alpha) of the flicker expression in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", with each device modulated by its own envelope. For white noise the same form reads 3 dB above the paper's 1/f^2 expression, because it counts both sidebands around each harmonic of the ISF, and the larger value is kept.

The bias lines are treated as frequency noise. Near the end of the settling run a 5 uA step into vtail and then a 5 uA step out of vtailp give the ring's gain from each line to its frequency, with the slow drift of the band plates taken out as a line through the counts before the steps and after both have been removed. .noise of vbias at the lock level, loading a held ring, then reads k_tail v(vtail) + k_header v(vtailp) directly as frequency noise, so the correlation of the two lines is kept.

The loop sources are read at their operating points. The pump's output noise current is taken with both switches on into vctrl held at the lock level and scaled by t_rst f_ref, since a locked pump conducts only during the reset pulse. It is referred to the detector as 2 pi i/Icp. The filter's noise voltage at vctrl is taken with the idle pump and vbias's input on the node, which is held only at DC through 1 Gohm, and reaches the ring through Kvco and the bias poles.

The edges of the receiver, the detector (up and dn), the divider and the output buffer are read from one transient in which each path is driven as the benches drive it. Every node of the path's instances that passes mid-supply within a span before the output edge is held, together with every other node of those instances, at the moment of its crossing. .noise gives the noise current into the node and the operating point gives the current I that slews it. With t_tr = vdd/slope and f_e the edge rate, the time noise of the edge is the sum over nodes of (t_tr/I)^2 S_flicker + S_white t_tr/(I^2 f_e). The span is 0.3 ns (0.7 ns for the output buffer at trim code 16). It can hold nodes that switch beside the path, such as the prescaler in the divider's span, so these terms are upper estimates. The reference source itself is ideal.

The loop gain G is the continuous one of the loop model, from the pump current of the table's code at N = 16, the measured R, C1 and C2, the bias poles and Kvco at the lock point. The ring, vbias and the filter are shaped by |1/(1+G)|^2, the pump, receiver, detector and divider by |N G/(1+G)|^2, and the output buffer is added outside the loop. The rms jitter is the square root of the integral of S_phi from 10 kHz to 25 MHz over 2 pi times 800 MHz.

## 2. Figures at tt

The table below gives each source's share from bench model at tt on the schematic (`signoff sim` of bench model at tt with the ring built of ring_stage, band 3 at 0.820 V, f_c = 2.29 MHz at N = 16). The plan's allocation is given beside each.

| Source                      | Share (ps) | Plan (ps)       |
|-----------------------------|-----------:|-----------------|
| ring devices                |       2.85 | 7, with vbias   |
| vbias (vtail and vtailp)    |      33.44 | 7, with ring    |
| pump current                |       1.31 | 3, with filter  |
| filter and idle pump        |       2.09 | 3, with pump    |
| reference receiver          |       0.05 | 2               |
| detector (up and dn)        |       0.06 | 2, with divider |
| divider and restorer        |       0.40 | 2, with detector |
| output buffer and restorer  |       1.18 | 1               |
| total, root-sum-square      |      33.67 | 8               |

The same run gives the figures below for the ring. The closed-loop phase noise by source is plotted in doc/plots/phase_noise_tt.png from the table that this run wrote.

| Figure                                        | Value             |
|-----------------------------------------------|-------------------|
| free ring with vbias, L at 1 MHz              | -76.0 dBc/Hz      |
| ring devices alone, L at 1 MHz                | -98.1 dBc/Hz      |
| ring devices, white part alone, L at 1 MHz    | -101.2 dBc/Hz     |
| period in the kick run                        | 1246.4 ps         |
| q_max (ph0)                                   | 176 fC            |
| kick charge                                   | 1.14 % of q_max   |
| Gamma_rms, Gamma_dc                           | 0.604, -0.017     |
| residual of the edge fit                      | 5.3 fs            |
| df/dvtail, df/dvtailp                         | 2543, -2540 MHz/V |
| switching nodes counted: receiver, up, dn, divider, output | 2, 5, 5, 10, 18 |

The two bias gains agree with the tuning slope. With vbias's own DC gains at 0.820 V (0.119 and -0.151 V/V, scratch DC sweep at tt) they give 687 MHz/V, against 722 MHz/V from the tuning run. The kick response is linear: kicks of 1, 2 and 4 fC gave the fitted ISF at its two peaks within 3.5 % and its rms within 1.2 % (scratch runs at tt with the earlier flat ring, band 3, schematic). The receiver's edge was also estimated from its input-referred noise at the trip level over the input slope, which gave 90 fs against 98 fs from the held nodes (scratch runs, schematic).

## 3. vbias flicker sets the total

The estimate misses the 12 ps limit because of vbias. At 1 MHz the flicker noise of the foot mirror diode (59 % of vbias's frequency noise power) and of its copy to the header diode (19 %) dominates, both nfet_01v8 at W = 6.24 um and L = 0.3 um. Their noise moves vtail and vtailp, and so the current of all nine stages at once, which the ring's ISF cannot average away. The loop removes it only below f_c, and the shaped total peaks at -81.4 dBc/Hz near 0.44 MHz. The ring's own devices give 2.85 ps.

The diodes were made small when the MIM capacitors left the bias nodes to raise the bias poles. Scaling the two diodes alone cannot reach the limit, because by the shares at 1 MHz the rest of vbias would still give about 16 ps. The whole mirror chain needs more gate area, or vtail and vtailp need a filter that keeps the bias poles inside the loop's phase budget.

## 4. Limits of the estimate

- The ISF comes from 20 kicks of one transient and a 7-harmonic fit, and the device noise from .noise at 12 held points. The flicker form assumes each device's noise is one slow source modulated by its bias over the cycle.
- Holding the taps makes each stage's noise independent of the others and ignores the noise that a stage's own held inputs would carry.
- The bias gains are static, and vbias's noise above the bias poles is not reduced by them.
- The edge terms assume independent nodes and a constant slewing current over each transition, and the span may hold nodes beside the path.
- The pump's on-noise is scaled by the reset pulse's duty, and its switching is not modelled.
- The loop is continuous. Sampling is ignored, which is small below 25 MHz against f_ref = 50 MHz.
- The figures of section 2 are from the schematic. Section 6 gives the figures on the extracted ring with the reworked bias (doc/notes/vbias-flicker.md).

## 5. Failures met while building the bench

A reference copy of the ring in the same transient, kicked against unkicked, took over 8 CPU minutes at 200 steps a period from release. The bench now settles the ring at a coarse step, restarts it from its node voltages for the kicks, and fits the slow drift instead of subtracting a copy.

The first fit counted periods from the edge times themselves, so the period absorbed every step and each kick read zero. Periods are now counted as whole numbers.

The output buffer held at its input's trip level settled with its output on a rail, and the detector and divider have dynamic nodes that no DC level can hold at mid-edge. Holding every node of the block at the moment of each crossing serves all paths the same way.

The estimate adds about 120 CPU s to bench model at tt (settling 32 s, kicks 46 s, edges 29 s, noise 9 s and the script itself) in the run of section 2, whose whole CPU time was 372 s. An earlier run of the same settling, kick and noise decks, on an earlier version of the ring's schematic and a loaded host, took 184 s without the edges, so a slow host or a slower ring can take the estimate past 4 CPU minutes.

With the larger MIM unit the kick fit failed in CI's model bench at tt: the fitted period came out at 1224.02 ps against 1246 ps between edges, the residual at 103.7 ps, and jitter_rms_ps at 545.8 ps. Each edge's period count was rounded from the first kick, and one tap's edges sat near half a period from it, so the kicks' small steps flipped the rounding between its edges. Each tap's count now starts at its own first edge. The same kicked run then fits with a residual of 3.4 fs.

## 6. Figures on the extracted ring

With the drawn ring in the loop and vbias reworked for its flicker noise, CI's whole run gave the shares below at tt (model bench, extracted ring).

| Source | Share (ps) |
|---|---:|
| ring devices | 2.33 |
| vbias (vtail and vtailp) | 9.38 |
| pump current | 1.25 |
| filter and idle pump | 1.83 |
| reference receiver | 0.05 |
| detector (up and dn) | 0.06 |
| divider and restorer | 0.35 |
| output buffer and restorer | 1.20 |
| total (jitter_rms_ps) | 9.99 |
