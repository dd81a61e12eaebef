# quadsine: blocks

quadsine is built from six leaf cells in circuits/, one a file, and two
levels above them (taco and quadsine) that only wire leaves and hold the
integrating capacitors, the VCM replica, the reset clamp, the release gate
and the pin logic.
Every supply is `vdd vss`. Currents named `ib*` are sourced by the bias
block's PMOS mirrors into an NMOS diode inside the consumer, and are zero
in power-down.

## Signal conventions

V1 = v1p - v1n is the I output and V2 = v2p - v2n the Q output. Both sit
at the common mode VCM and swing 200 mVpp differential. The loop obeys
dV1/dt = +w0 V2 and dV2/dt = -w0 V1, so V1 = A cos(w0 t) and
V2 = -A sin(w0 t): V2's falling zero crossing is V1's maximum, and its
rising crossing is V1's minimum. Itune reaches the cells on the PMOS gate
line `vpt` (an 8u/2u diode carrying Itune, so an 8u/2u copy carries
Itune) and the NMOS line `vnt` (a 4u/4u diode).

## Cells

| cell | ports | job |
|---|---|---|
| bias | vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf | beta multiplier, start-up, power-down on en, bias_ok |
| expvi | vdd vss en vtune ibexp ibf vpt vnt | npn13G2 exponential converter, the Itune lines |
| ota | vdd vss vpt inp inn outp outn vcm | degenerated transconductor, Gm proportional to Itune, CMFB to vcm |
| lossctl | vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal | start and damping pairs on both node pairs, steered by vctl against vbal |
| detector | vdd vss en enb rst ibias v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp | comparator on V2, buffered track/holds of V1's maximum and minimum, reference channels |
| pi | vdd vss en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal | OTA-C PI biased from Itune, VREF V-I stage |
| taco (level) | vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb vcm | two ota, lossctl, 10 pF per node pair, VCM replica, reset clamp |
| quadsine (top) | vdd vss en clk vtune vref outi_p outi_n outq_p outq_n ready | pin logic, release gate, sequencer, blocks |

## bias

A beta multiplier in weak inversion: its core current is n UT ln 4 / R,
which is PTAT, over 35 kOhm of rsil (+3100 ppm/K), so the fixed currents
stay within a few percent over temperature, and the weak-inversion gm/I of
the OTAs tracks. The outputs are PMOS copies behind enable switches:
ibexp 0.4 uA, ibf 4 uA, ibdet 2 uA, ibpi 1 uA and ibcm 0.5 uA at 2 uA of
core current. The start-up injects only while the core is dead.
bias_ok = NOR(okb, enb, okh): high only with en high, the loop alive and a
headroom replica (a PMOS source into two dense NMOS diodes, about one Vbe
tall) in saturation, so that a slow supply ramp with EN high releases the
sequencer only once the analog stacks can work. Every node has a driven
level in power-down.

## expvi

Two grounded-emitter npn13G2 devices: Q1 (Nx = 8) at ibexp and Q2
(Nx = 1), whose base sits at vb2 = vb1 + k (VTUNE - vb1) with
k = 22k / 100k of rsil, so

    Itune = Ic1 / 8 exp(k (VTUNE - vb1) / VT)

Q1's base is held low-impedance by a wide PMOS follower, whose gate is
shifted up by an NMOS follower so that Q1's Vce = Vbe - Vsg + Vgs stays
above 0.3 V. Q2's collector feeds the vpt diode through an enable that
opens in power-down, so in power-down a driven VTUNE draws no current from
VDD. VTUNE still drives the divider into the HBT bases from its own source,
on and in power-down.

## ota

A doublet of PMOS pairs with 20:1 width ratios, each pair's sources
linked by two PMOS halves whose gate comes from a diode fed Itune/4 and
hung from their midpoint. In weak inversion that degeneration's
conductance is proportional to Itune, so Gm = 15.2 uS per uA of Itune
(tt) within 3% over 5 nA to 1 uA at every corner, and the chord Gm at
100 mV peak stays within 1.5% of Gm at zero. The tails are cascoded from
an Itune/4 replica of the vpt diode, so their drains sit near vpt as the
diode's does. Dummy PMOS with their wells on the tails' cascode nodes
return the pair sources' junction leakage to the outputs, which matters
at ff_hot below about 20 nA. Self-cascoded NMOS loads (6u/12u under
12u/3u, sized for an output offset under 2 mV sigma) give Gm/go above
30, and a CMFB of two PMOS pairs holds the outputs at vcm, with 0.8 pF
from each output to the loads' gate line for the common-mode loop's
phase. Output current into outp is +Gm (inp - inn).

## lossctl

An NMOS pair steers one Itune between a start share (vctl) and a damping
share (vbal). Each share feeds PMOS pairs on both node pairs, crossed for
start (negative conductance) and straight for damping, so
Geq/Gm = r tanh((vctl - vbal) / (2 n UT)), with r about 0.15, scales with
Gm and the two nodes see the same loss.

## taco

The 4OTA2C loop: C dV1/dt = +Gm V2, C dV2/dt = -Gm V1, w0 = Gm / C with
10 pF per node pair, built as two 5 pF cap_cmim halves crossed so that
each node sees the same bottom plate. The VCM replica is 0.5 uA in a dense
NMOS diode (0.35 V at tt). While RST is high, V2 is shorted and V1 is
clamped at about 20 mV by a 7:4 diode-connected PMOS pair biased from
Itune, which reaches V1 through two NMOS switches opened with RST, so that
after release the pair's tail, whose off switch leaks a few nA at ff_hot,
no longer feeds V1. The clamp and the OTAs' common-mode loops settle with
the vpt line, within the sequencer's reset count from about 10 kHz up but
only about 0.16 ms after EN at 2 kHz (tt). The release gate in quadsine
therefore holds RST until the nodes' common mode has come up, so release
starts with the nodes at VCM at every frequency.

At ff_hot the loop starts later at the bottom of the range, because the
PI's start steering (vctl - vbal) rises slowly from about 13 mV. At
VTUNE 0.22 V it was within 5% of 200 mVpp from 9 ms after EN in scratch
runs (D57), and at 2.15 kHz it is within 1.8% of VREF over the 4 periods
before READY (osc2k, `make ready2k`).

## detector

A comparator on the buffered V2 marks V1's extremes. V1's nodes reach the
holds only through PMOS followers (gate load only, the same on V1 and
V2), and each hold is copied to its output through an NMOS follower once
held, so every output is steady for a half cycle. The PI reads

    err = (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl)

which is Vpp(V1) - VREF when refh - refl = VREF/2. One follower per node
feeds both its maximum and its minimum hold, so its offset cancels, and
the reference passes through channels of the same kind, so the common
gain of the followers and the common part of the pedestals cancel. Every
PMOS follower (16u/2u) and its source (8u/4u) is the same on signal and
reference, and the NMOS followers (16u/4u) and their sinks (2u/16u) are
sized so that the chains' mismatch stays near 1.2% of amplitude (1 sigma).
Phases come from cmp (high while V2 > 0) and d (cmp about 30 ns late):
A = cmp and d, B = not cmp and not d. The maximum and both references
track on A and copy on B, and the minimum the other way, so the supply's
ripple sampled into hrefh and hrefl cancels as it does between hmaxp and
hmaxn. RST closes every switch, so the PI reads a held Vpp of zero at
release. The phase logic stays on vdd, and its switch drivers take enb
as a third input. In power-down the sinks' gate line is held at vss, a
minimum-length enable under each channel's sink opens, and every switch
is closed.

The detector is drawn by layout/detector.py from the kit's PCells (161 x
122 um with its guard ring, doc/detector_layout.png). The devices sit in
rows: sinks, channel followers with the bias and the comparator, input
followers (each in its own well tied to its source), then an NMOS and a
PMOS row of switches with their drivers. The comparator's pair is one
six-finger device, dummy, xcn, xcp, xcp, xcn, dummy. The twelve 0.5 pF
holds form three common-centroid quads (maxima, minima, references),
each channel's two holds on a diagonal. The hold-node tracks lie next to
the devices, away from the input and output tracks, to keep coupling off
the holds (D49). Extracted (capacitance only), the held Vpp is within
0.55%, 0.33% and 1.44% of the input's at tt, ss_cold and ff_hot
(`signoff run signoff/detector.toml`, det bench).

## pi

Four PMOS pairs compare each held extreme with the nearer reference
(hmaxp with hrefh, hminp with hrefl, and the n side alike), and sum the
error into two NMOS loads, ea and eb. refl sits about VREF/4 below VCM
(an NMOS diode at a quarter of VCM's density) and refh VREF/2 above it,
so every pair stands near zero at balance. The integral path is a
floating C_PI (10 pF) between plates vi and w, each sunk by a like copy
of one load (twelve 1.2u/31.2u units in series) and sourced by matched
PMOS copies, with a common-mode loop on the plates; the standing current
and the copies' ratio cancel in vi - w.
The followers put vi and w on vctl and vbal. The proportional path biases
the followers from copies of the load currents, so vctl - vbal falls as
the held Vpp rises. RST closes T-switches from both plates to the balance
level pv (Geq about 0). The VREF V-I stage forces VREF across 32 kOhm of
rsil and copies that current through 16 kOhm of matched rsil, so
refh - refl = VREF/2. An NMOS cascode on the stage's output device keeps
the supply's ripple off the copied current.

At 20 kHz, tt: Kp = 0.106 V of vctl - vbal per V of held Vpp error,
integral gain 221 /s per V, zero at w0/60 and crossover near w0/17.5 with
about 53 deg of phase margin including the one-cycle sampling delay
(the loop gain per volt of steering is 0.2 S w0, S = 2.7 /V from
lossctl). vctl slews at about 25 V/s both ways.

## quadsine

EN_INT = EN and bias_ok. CLK meets EN_INT in a NAND at the pin, so no
clock reaches a flop in power-down, and the sequencer's RST and READY
enter the analog only through gates with EN_INT, so both are defined in
power-down. The sequencer runs on vddl behind a PMOS header that is off in
power-down, and its clear holds until vddl is up. In transient benches the
sequencer is its RTL in d_cosim (circuits/seq_logic_cosim.sp); in the
power-down bench it is its gate netlist of the kit's standard cells.

RST reaches the analog through a release gate. Four 0.5u/16u NMOS sense
devices, their gates on the four integrating nodes, sink against three
times the current of a like device on vcm, so their common drain falls
once the nodes' mean is within about 30 mV of vcm (about 2 mV of sigma
from the five devices' mismatch). A latch holds the release until RST or
EN_INT falls, so the oscillation's swing on the sense devices cannot reset
the loop:

    rel = not RST and EN_INT and (cm_ok or rel),  RST_analog = EN_INT and not rel

From about 10 kHz up the nodes settle within the sequencer's count, and
the analog RST falls with the sequencer's. At 2 kHz it falls 0.16,
0.22 and 0.08 ms after EN at tt, ss_cold and ff_hot (osc2k, `make ready2k`).

The sequencer (rtl/quadsine_seq.sv) has 19 flops: a two-flop
synchroniser of EN_INT, a run flag, READY and a 15-bit counter shared by
both phases. EN_INT low clears every flop at once, so RST = 1 and
READY = 0 with no clock. Counting the rising CLK edges after EN_INT rises
from 1 (edge 1 is the first that finds EN_INT high for the flop's
recovery time; a release inside that window moves every count one edge
later):

| edge | event |
|---|---|
| 1 | first synchroniser flop rises |
| 2 | synchronised enable |
| N_RST + 2 (66) | RST falls |
| N_RST + N_READY + 2 (32834) | READY rises |

At 1 MHz RST falls 65 to 66 us after EN_INT rises and READY 32.833 to
32.834 ms after it. The counter then stops, with no wrap, until EN_INT
falls. The first flop's D is tied high, so a late release can only make
it metastable, and the second flop gives it a full period to resolve.
The reset bench (tb/tb_seq_reset.sv, Icarus) keeps its own edge count
and checks RST and READY at every falling edge, each asynchronous clear
1 ns after EN_INT falls, and any unknown output; it runs a supply ramp
with EN high, the full count twice, EN and bias_ok falling inside each
phase and a 2 ns glitch on EN_INT.

