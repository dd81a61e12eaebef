* detector: the maxima-sampling amplitude detector of quadsine (drawn core).
* A comparator on the buffered V2 marks V1's extremes (V2's falling zero
* crossing is V1's maximum, its rising crossing V1's minimum); a track/hold
* on the buffered V1 captures each extreme, and a second stage copies each
* held value to an output hold, so every output is steady for a whole cycle.
* The one constraint that shapes it: the PI forms
*   err = (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl)
* and only differences may carry error. So every node of V1 has ONE
* follower and ONE output buffer shared by its max and its min (their
* offsets cancel in max - min), and the reference pair passes through one
* channel of the same kind, whose single follower is fed refh while the
* max side tracks and refl while the min side tracks: its offsets cancel in
* hrefh - hrefl, and gain, pedestal and charge sharing, common to the three
* channels (each carries a 100 mV max-min step at VREF = 200 mV), cancel in
* err to first order.
*
* Levels (1.08 V, -20 C to 1.32 V, 85 C): V1, V2 nodes at VCM 0.3 to 0.5 V
* -> PMOS followers (body to source) up to about 0.8 to 0.9 V, where the
* first-stage holds and PMOS switches sit -> NMOS followers down to about
* 0.35 to 0.6 V, where the output holds and NMOS switches sit.
*
* rst high: every signal-channel switch closes, so hmax = hmin on each node
* (held Vpp 0, following V1's common mode); this lasts after rst falls until
* the first comparator edge. The reference channel is never preset: while
* rst is high a slow local ring oscillator stands in for the comparator, so
* hrefh and hrefl hold their proper values and the PI reads Vpp = 0 against
* VREF from release on, whatever power-down left behind.
* en low: every branch has an off device in series, the bias lines go to
* their rails, the ring oscillator stops, and the static logic (about 60
* gates, off devices sized for leakage: NMOS at minimum L, where this kit's
* halo makes it leak least, PMOS at L = 0.3u) only leaks; hold nodes float
* (a pull-down would leak into them while holding).
*
* Ports: ibias 2 uA sourced into the block (zero in power-down);
* v1p/v1n/v2p/v2n the integrator nodes (gate loads only, the same on V1
* and V2); refh/refl the reference pair at VCM, refh - refl = VREF/2;
* h* the held outputs, loaded by gates only; cmp the comparator, high
* while V2 > 0.
.subckt detector vdd vss en enb rst ibias v1p v1n v2p v2n refh refl
+ hmaxp hmaxn hminp hminn hrefh hrefl cmp

*---- digital inputs -------------------------------------------------
* Each pin meets one inverter pair: the pins stay gate-only nets of a few
* fF, and the many gates that en, enb and rst control hang on MOS-driven
* local nets (a weakly driven pin net under many gates broke ngspice's
* Newton at logic edges).
xien1 vdd vss en  enx  det_inv
xien2 vdd vss enx enl  det_inv2
xieb1 vdd vss enb ebx  det_inv
xieb2 vdd vss ebx enbl det_inv2
xirs1 vdd vss rst rsx  det_inv
xirs2 vdd vss rsx rstl det_inv2

*---- bias --------------------------------------------------------------
* ibias (2 uA) into an NMOS diode; unit sink W/L = 1u/2u carries 0.5 uA.
* L = 2u for mirror output resistance; W/L = 2 keeps it near weak
* inversion (Vgs about 0.3 V tt, 0.4 V ss_cold) so sinks need ~0.1 V.
xmb0 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* power-down clamp of the NMOS line (no floating gate in power-down)
xmbc vbn enbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
rib   ibias vbn 1                        $ pin to diode (routing)
* 1 uA into the PMOS diode that makes the follower line vbp; the en switch
* sits on the drain side so it costs headroom, not mirror accuracy.
xmbn1 nbp1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbs1 vbp enl nbp1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* power-down clamp of the PMOS line
xmpc vbp enl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wire loads of the two bias lines across the core
cwbn vbn vss 10f
cwbp vbp vss 10f

*---- input followers ---------------------------------------------------
* One per node; V2's two feed only the comparator, so I and Q see the
* same gate load.
xf1p vdd vss enl vbp v1p f1p det_folp
xf1n vdd vss enl vbp v1n f1n det_folp
xf2p vdd vss enl vbp v2p f2p det_folp
xf2n vdd vss enl vbp v2n f2n det_folp
xfr vdd vss enl vbp rin frr det_folp
* reference input switch: refh while the max side tracks (ad), refl while
* the min side tracks (bd); NMOS at 0.3 to 0.6 V with the gate at vdd.
xmrh rin muxh refh vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrl rin muxl refl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
crin rin vss 2f $ estimated wire load

*---- comparator and phase control --------------------------------------
xcmp vdd vss enl enbl vbn f2p f2n cout det_cmp
xctl vdd vss rstl cout cmp ph_a ph_b ph_ad ph_bd rr det_ctl

*---- switch drivers, one set per channel (equal loads, equal edges) ----
xdp vdd vss ph_a ph_b ph_ad ph_bd rr gp1x gp1n gpcx gpcn gp2x gp2n dmp dmp2 det_drv
xdn vdd vss ph_a ph_b ph_ad ph_bd rr gn1x gn1n gncx gncn gn2x gn2n dmn dmn2 det_drv
xrx1 vdd vss rr enbl rxb det_nor2
xrx2 vdd vss rxb rxr det_inv
xdr vdd vss ph_a ph_b ph_ad ph_bd rxr gr1x gr1n grcx grcn gr2x gr2n muxh muxl det_drv

*---- hold channels ------------------------------------------------------
xchp vdd vss enbl vbn f1p gp1x gp1n gpcx gpcn gp2x gp2n hmaxp hminp det_chan
xchn vdd vss enbl vbn f1n gn1x gn1n gncx gncn gn2x gn2n hmaxn hminn det_chan
xchr vdd vss enbl vbn frr gr1x gr1n grcx grcn gr2x gr2n hrefh hrefl det_chan
.ends detector

*========================================================================
* det_folp: PMOS source follower, body to source (gain near 1 with no
* body effect), 1 uA from the vbp line. W/L = 2u/0.5u keeps Vsg near
* 0.4 V (0.5 V ss_cold) so the output stays 0.2 V under vdd at 1.08 V, and
* the gate small (about 9 fF): a 100 mV step at the source, when a hold
* cap reconnects, moves a 10 pF node by under 0.1 mV. The en switch sits
* at the drain, at ground level, where it costs no headroom.
.subckt det_folp vdd vss en vbp in out
xmcs out vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmf  dn  in  out out sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmen dn  en  vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_folp

*========================================================================
* det_chan: the two-stage track/hold of one node (or of the reference).
* Stage 1: PMOS switches at the follower level (~0.85 V; Vsg 0.8 V on,
* -0.2 V or less off, so the held node leaks fA) onto 0.5 pF (kT/C 90 uV,
* pedestal ~0.3 mV, common to all channels). Stage 2: one NMOS follower per
* channel, switched by PMOS switches to whichever first hold is holding and
* by NMOS switches (~0.45 V, gate at vdd) to its output hold of 0.25 pF.
* Gates (g*) are active low for PMOS (g1x, g1n, gcx, gcn), active high for
* NMOS (g2x, g2n).
.subckt det_chan vdd vss enb vbn fo g1x g1n gcx gcn g2x g2n hmax hmin
* first-stage switches, W/L = 0.5u/0.13u: 8 ns with 0.5 pF at ss_cold
xs1x c1x g1x fo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1n c1n g1n fo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* first holds: cap_cmim 18.26u x 18.26u = 0.5 pF, a matched pair; the
* bottom plate (MINUS) is on vss, so its ~50 fF parasitic is shorted.
xc1x c1x vss cap_cmim w=18.26e-6 l=18.26e-6
xc1n c1n vss cap_cmim w=18.26e-6 l=18.26e-6
* copy switches to the stage-2 buffer gate
xscx bg gcx c1x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xscn bg gcn c1n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage-2 buffer: NMOS follower, 1 uA. W/L = 1u/1u: Vgs ~0.45 V with body
* effect puts the output near 0.35 V at ss_cold, fit for PMOS input pairs;
* its ~4 fF effective gate shares charge with 0.5 pF (0.8%, the same in all
* three channels). The en switch is on the drain side.
xmbe bd enb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf bd bg bo vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbs bo vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* output switches, NMOS at ~0.45 V with the gate at vdd
xs2x hmax g2x bo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2n hmin g2n bo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output holds: 12.91u x 12.91u = 0.25 pF, bottom plate on vss
xc2x hmax vss cap_cmim w=12.91e-6 l=12.91e-6
xc2n hmin vss cap_cmim w=12.91e-6 l=12.91e-6
* estimated wire loads (short nets inside the channel)
cwfo fo  vss 3f
cwbg bg  vss 2f
cwbo bo  vss 3f
.ends det_chan

*========================================================================
* det_cmp: continuous-time comparator on the buffered V2 (inputs ~0.85 V).
* NMOS pair, 1 uA tail; PMOS diode loads with cross-coupled PMOS of 1.25x
* their width give a few mV of hysteresis; a mirror stage turns the
* difference into a rail-to-rail out (low while inp > inn).
.subckt det_cmp vdd vss en enb vbn inp inn out
* input pair W/L = 2u/0.5u: weak inversion, offset sigma ~4 mV, which moves
* the sampling instant by 4 mV / (A w0) and the held peak by its square.
xm1  o1 inp tl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2  o2 inn tl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail 1 uA; its power-down switch sits at the source, away from the nodes
* that jump when the comparator flips (at the common source it coupled
* each flip into en); 2u/0.13u drops ~3 mV, ~10% of the tail.
xmt  tl vbn ts vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsw ts en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loads: diodes 1u/0.5u, cross-coupled 1.25u/0.5u (hysteresis)
xmd1 o1 o1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 o2 o2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmx1 o1 o2 vdd vdd sg13_lv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xmx2 o2 o1 vdd vdd sg13_lv_pmos w=1.1u l=0.5u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
* power-down: loads pulled to vdd so the mirror stage is off
xmu1 o1 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu2 o2 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* mirror stage: copies of the two diode currents meet at out
xm5  a   o1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6  out o2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7  a   a  vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8  out a  vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down: out held low, so the logic behind it sees a defined level
xmol out enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* estimated wire loads
cwo1 o1  vss 2f
cwo2 o2  vss 2f
cwa  a   vss 2f
cwou out vss 3f
.ends det_cmp

*========================================================================
* det_ctl: phase control (static CMOS).
* c = comparator, high while V2 > 0. Two non-overlapping phases:
*   a (c high): max side tracks, min side copied; b (c low): the reverse.
* ad, bd are a and b delayed (~10 ns): a falls, then ad, then b rises, so
* the max hold opens first, then its copy and the reference input switch
* change, then the min side starts to track.
* rr: high while rst, and after rst falls until c first changes (a latch
* holds c at rst's fall, an XOR sees the change, an SR latch keeps it).
.subckt det_ctl vdd vss rst cout cmp pa pb pad pbd rr
* comparator output to logic: c = not cout
xi0  vdd vss cout c   det_inv
xi1  vdd vss c    cb  det_inv
xi2  vdd vss c    cmp det_buf
* latch of c, transparent while rst is high
xl1  vdd vss c  rst  l1 det_nand2
xl2  vdd vss cb rst  l2 det_nand2
xl3  vdd vss l1 lqb  lq det_nand2
xl4  vdd vss l2 lq   lqb det_nand2
* x = c xor lq
xx1  vdd vss c  lq   x1 det_nand2
xx2  vdd vss c  x1   x2 det_nand2
xx3  vdd vss lq x1   x3 det_nand2
xx4  vdd vss x2 x3   x  det_nand2
xx5  vdd vss x  xb   det_inv
* y = x and not rst; SR latch: set by rst, cleared by y
xy1  vdd vss xb rst  y  det_nor2
xr1  vdd vss y  rqb  rq det_nor2
xr2  vdd vss rst rq  rqb det_nor2
xr3  vdd vss rq  rrb det_inv
xr4  vdd vss rrb rr  det_inv2
* non-overlap generator; held with both phases low while rr is high (every
* switch is then closed by rr anyway), which also leaves its loop with a
* single operating point
xn1  vdd vss cb  pbd rr pa0 det_nor3
xn2  vdd vss c   pad rr pb0 det_nor3
xn3  vdd vss pa0 pa  det_buf
xn4  vdd vss pb0 pb  det_buf
xd1  vdd vss pa0 pa1 det_invd
xd2  vdd vss pa1 pa2 det_invd
xd3  vdd vss pa2 pad det_buf
xd4  vdd vss pb0 pb1 det_invd
xd5  vdd vss pb1 pb2 det_invd
xd6  vdd vss pb2 pbd det_buf
.ends det_ctl

*========================================================================
* det_drv: the switch gates of one channel. rx = rr for the V1 channels;
* enb for the reference channel, which rst never presets (in power-down
* all its switches close too, so no hold node floats).
*   g1x = not(a or rx)   max hold tracks (PMOS)
*   g1n = not(b or rx)   min hold tracks (PMOS)
*   gcx = not(bd or rx)  buffer reads the max hold (PMOS)
*   gcn = not(ad or rx)  buffer reads the min hold (PMOS)
*   g2x = b or rx        output max copies (NMOS), opens before gcx
*   g2n = a or rx        output min copies (NMOS)
*   ux = ad and not rx   reference input from refh (NMOS)
*   un = bd or rx        reference input from refl (NMOS)
* (ux, un drive the reference input switches; elsewhere they are loads
* only, so the three channels' edges match.)
.subckt det_drv vdd vss pa pb pad pbd rx g1x g1n gcx gcn g2x g2n ux un
xg1 vdd vss pa  rx g1x det_nor2
xg2 vdd vss pb  rx g1n det_nor2
xg3 vdd vss pbd rx gcx det_nor2
xg4 vdd vss pad rx gcn det_nor2
xg5 vdd vss g1n g2x det_inv
xg6 vdd vss g1x g2n det_inv
xg7 vdd vss pad uxb det_inv
xg8 vdd vss uxb rx ux det_nor2
xg9 vdd vss gcx un det_inv
* estimated wire loads of the gate lines
cw1 g1x vss 3f
cw2 g1n vss 3f
cw3 gcx vss 3f
cw4 gcn vss 3f
cw5 g2x vss 3f
cw6 g2n vss 3f
.ends det_drv

*========================================================================
* logic cells. Off devices sized for power-down leakage at ff_hot: NMOS
* 0.15u/0.13u (0.3 nA; the halo makes minimum L leak least), PMOS 0.3u/0.3u
* (0.16 nA); a few ns a gate at ss_cold, far inside the 100 ns budget.
.subckt det_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends det_inv
* 2x inverter for the nets that leave the cell or fan out widely
.subckt det_inv2 vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends det_inv2
.subckt det_buf vdd vss a y
xi1 vdd vss a m det_inv
xi2 vdd vss m y det_inv2
.ends det_buf
* slow inverter of the delay line: L = 1u gives a few ns a stage
.subckt det_invd vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends det_invd
.subckt det_nand2 vdd vss a b y
xp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 y a m   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 m b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends det_nand2
.subckt det_nor3 vdd vss a b c y
xp1 m1 a vdd vdd sg13_lv_pmos w=0.9u l=0.3u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp2 m2 b m1  vdd sg13_lv_pmos w=0.9u l=0.3u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp3 y  c m2  vdd sg13_lv_pmos w=0.9u l=0.3u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3 y c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends det_nor3
.subckt det_nor2 vdd vss a b y
xp1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 y b m   vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends det_nor2
