* papcal_wellhold: the two wells' hold capacitors, the VLO clamp and the PRESET driver
* (IHP SG13G2, sg13_lv MOS, cap_cmim)
*
* Hold caps: one cap_cmim a well, w=l=54.8u (3003 um^2, 4.5 pF; the kit allows 8 pF a
*   device), PLUS on the well, MINUS on VDD: the wells live 0-0.4 V under VDD, so
*   a supply step moves them with VDD and the loads' Vsb stays put.
* VLO clamp: PMOS follower MF, 4 follower units (w=5u l=0.2u, well on source) with
*   its gate on VLOR = A - Vsg(MR) from papcal_bias (A = VDD - 0.4 V, MR one unit at
*   5 uA). RVL (rppd, 20 kohm) feeds it 0.4 V / 20k = 20 uA = 4 x 5 uA from VDD, so its
*   source sits at A: VLO = VDD - 0.4 V. It sinks what the pump dumps into VLO;
*   CVL (1 pF cap_cmim to VDD) takes the packets' peaks.
* PRESET driver (R1): PMOS follower MFP, 40 follower units (200 uA at the unit's
*   5 uA), gate on VLOR, source S at A = VDD - 0.4 V in equilibrium; RDEG (2 RU,
*   1 kohm) from WP to S and RW (2 RU) from VDD to WP carry 200 uA, 0.2 V each, so
*   WP = A + 0.2 V = VDD - 0.2 V = VREST (RU: the ladder unit of papcal_bias,
*   rppd w=2u l=3.6u). From wells at VDD it sinks about 2 x 200 uA. Biased only
*   while PRESET is high (SWW from VDD, SWP to VSS); SJ1/SJ2 join W1 and W2 to WP.
* PD_A high: each well tied to VDD (PT1/PT2, long and narrow: they leak into the
*   wells when open), VLO tied to VDD, the clamp's drain and feed switched off.
* Hold leakage (PD_A low, PRESET low): the open switches on each well are PT and SJ;
*   WP is kept at VLO through SWH while PRESET is low, so SJ sees its source on the
*   well and its gate at VDD, never Vsg = 0 from the WP side.

.subckt papcal_wellhold VDD VSS W1 W2 VLO VREST VLOR PRESET PD_A
* local complements
XIP1 pdb PD_A VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN1 pdb PD_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP2 prb PRESET VDD VDD sg13_lv_pmos w=4u l=0.13u
XIN2 prb PRESET VSS VSS sg13_lv_nmos w=2u l=0.13u
* hold capacitors, 4.5 pF a well
XC1 W1 VDD cap_cmim w=54.8u l=54.8u
XC2 W2 VDD cap_cmim w=54.8u l=54.8u
* PD ties of the wells
* (two in series, w=0.3u l=1u: the stack leaks far less than one device at Vsg = 0)
XPT1 W1 pdb pt1 VDD sg13_lv_pmos w=0.3u l=1u
XPT1B pt1 pdb VDD VDD sg13_lv_pmos w=0.3u l=1u
XPT2 W2 pdb pt2 VDD sg13_lv_pmos w=0.3u l=1u
XPT2B pt2 pdb VDD VDD sg13_lv_pmos w=0.3u l=1u
* VLO clamp: follower (4 units), feed 20 uA, decoupling
XMF VLO VLOR dvl VLO sg13_lv_pmos w=5u l=0.2u m=4
* NMOS diode under the follower: brings its Vds near the replica MR's (a diode),
* so the short-channel DIBL of both units matches
XDF dvl dvl dvs VSS sg13_lv_nmos w=4u l=0.13u
XSWF dvs pdb VSS VSS sg13_lv_nmos w=2u l=0.13u
XSWV fvl PD_A VDD VDD sg13_lv_pmos w=2u l=0.13u
XRVL fvl VLO VSS rppd w=0.5u l=39.2u
XCVL VLO VDD cap_cmim w=25.8u l=25.8u
XPTV VLO pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* PRESET driver: feed RW (2 RU) from VDD, degeneration RDEG (2 RU), follower (40 units)
* feed switch: 8 x the ladder top switch (w=10u) at 8 x its current, same drop (~1 mV)
XSWW nw prb VDD VDD sg13_lv_pmos w=80u l=0.13u ng=8
XRW1 nw nw1 VSS rppd w=2u l=3.6u
XRW2 nw1 WP VSS rppd w=2u l=3.6u
XRD1 WP s1 VSS rppd w=2u l=3.6u
XRD2 s1 S VSS rppd w=2u l=3.6u
XMFP S VLOR dp S sg13_lv_pmos w=5u l=0.2u m=40
XDP dp dp dps VSS sg13_lv_nmos w=40u l=0.13u ng=4
XSWP dps PRESET VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2
* join switches WP -> W1, W2 (carry the preset current, none in equilibrium)
XSJ1 W1 prb WP VDD sg13_lv_pmos w=4u l=0.13u
XSJ2 W2 prb WP VDD sg13_lv_pmos w=4u l=0.13u
* WP held at VLO while PRESET is low
XSWH WP PRESET VLO VDD sg13_lv_pmos w=0.5u l=0.13u
.ends papcal_wellhold
