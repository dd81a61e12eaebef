# quadsine: blocks and their ports

One leaf cell a file in circuits/ (taco and quadsine only wire leaves).
All supplies are `vdd vss`. Logic levels are VDD/VSS. Currents named `ib*`
are sourced by the bias block's PMOS mirrors into an NMOS diode inside the
consumer; they are zero in power-down.

## Signal conventions

- V1 = (v1p - v1n) is the I output, V2 = (v2p - v2n) the Q output; both sit
  at the common mode VCM (about 0.3 to 0.5 V, from a replica in taco) and
  swing 200 mVpp differential (+-50 mV on each node).
- The loop is dV1/dt = +w0 V2, dV2/dt = -w0 V1: V1 = A cos(w0 t),
  V2 = -A sin(w0 t). V2's falling zero crossing is V1's maximum; its
  rising crossing is V1's minimum.
- The integrator OTAs are PMOS-input and tuned by the gate line `vpt`
  (a PMOS mirror line carrying copies of Itune); `vnt` is the NMOS line.

## Leaf cells

| cell | ports | job |
|---|---|---|
| bias | vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf | beta multiplier, start-up, PD on en, bias_ok (Schmitt) |
| expvi | vdd vss en vtune ibexp ibf vpt vnt | npn13G2 exponential converter; Itune lines |
| ota | vdd vss vpt inp inn outp outn vcm |
| taco (level) | vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb ibcm vcm | two ota, lossctl, the caps, VCM replica, reset clamp | fully differential Gm cell, Gm proportional to its tail (from vpt), CMFB to vcm |
| lossctl | vdd vss vpt v1p v1n v2p v2n vctl vbal | start and damping OTAs on both node pairs, steered by vctl against vbal |
| detector | vdd vss en enb rst ibias v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp | zero-crossing comparator on V2, buffered track/holds of V1's maximum and minimum, reference channel |
| pi | vdd vss en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal | OTA-C PI biased from Itune; VREF V-I stage making refh/refl |

The detector's held outputs meet in the PI as

    err = (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl)

which is Vpp(V1) - VREF when the reference channel carries refh - refl =
VREF/2 through the same buffers and switches as the signal channels.
