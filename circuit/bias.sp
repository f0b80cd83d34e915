.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 ib_gm ib_err ibp_bleed ibp_cm ib_lo ib_if pre

* enable and trim inverters
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt0p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt0n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt1p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt1n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt2p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt2n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt3p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt3n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt4p trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt4n trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* beta multiplier, 20 uA a branch, k = 3
* nmos unit w=1u l=2u and pmos unit w=2u l=1u carry 2 uA each in every mirror below
xm1 nlow nbias vss vss sg13_lv_nmos w=10u l=2u ng=10
xm1c nbias ncas nlow vss sg13_lv_nmos w=20u l=0.5u ng=10
xm2 pbias nbias degen vss sg13_lv_nmos w=60u l=4u ng=15
xm3 nbias pbias vdd vdd sg13_lv_pmos w=19.7u l=1u ng=10
xm4 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xrdegen degen vss vss rppd w=1u l=21u

* xm2 is twice as long as xm1, and the difference of their thresholds adds to the drop across
* xrdegen. The kit's corners move that difference against rppd, so with ff devices and bcs passives
* the current is 4 % above typical at 27 C (23 % with an rsil resistor and equal lengths), while at
* ss_cold and ff_hot it stays within 4 % of the older core. A longer xm2 spreads less but loads nbias
* enough to damp the start-up overshoot that the core sense waits on, and ready then comes too late.

* xm3 drains straight into nbias. A level-shift diode there left xm3 near its saturation
* edge at ss_cold and the nmos outputs 5 % low. xm3 is 1.5 % narrower than xm4 because it
* sees the larger v_sd at every corner.

* nmos cascode bias
* the unit mirrors lose about 7 % per 100 mV of v_ds in weak inversion, so every nmos
* output is cascoded and its bottom device held at the v_ds of xm1
xmcas ncas pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmcasd ncas ncas vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* reference off
xmpboff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnboff nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* start-up
* kick is pulled up by a weak long device and held low by two reference units once the
* core conducts, so the injector is off in normal operation
xmkickup kick enb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xmkicksense kick nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
xmkickoff kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmkick pbias kick nbias vss sg13_lv_nmos w=1u l=0.13u ng=1

* core sense for ready
* coreoff is high while disabled and falls once the core conducts. kick is held low while
* disabled, so ready pulsed at the enable edge when it sat in the ready gate. The 2 pF makes
* ready wait out the start-up overshoot of the core, during which low rises for tens of ns.
* The sense is two reference units. With one, the pull-up nearly matched it at ff, 1.26 V and 85 C,
* and pre ended 1.4 us after enable with wcs passives.
xmcoreup coreoff vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xmcoresense coreoff nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
xccoreoff coreoff vss cap_cmim w=36u l=36u

* supply detector
* low is set while disabled and stays high until the stack of a pmos and an nmos diode
* draws more than a quarter of one reference unit, near 0.87 v at tt and below 1 v at every
* corner
xmstackon stacktop enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmstackp stack stack stacktop vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmstackn stack stack vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xmlowup low pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmlowpull low stack vss vss sg13_lv_nmos w=1u l=1u ng=1
xmlowset low en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* supply slew detector
* A supply still rising by more than about 25 mV/us holds the timer in reset, so that pre covers
* the end of a fast ramp; slower ramps are followed by the error-pair gate bias itself.
xcslew vdd slew cap_cmim w=36u l=36u
xrslew slew vss vss rhigh w=0.5u l=3400u

* ready = not (enb or coreoff or low or slew)
xmrdp1 ready1 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmrdp2 ready2 coreoff ready1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmrdp3 ready3 low ready2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmrdp4 ready slew ready3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmrdn4 ready slew vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrdn1 ready enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrdn2 ready coreoff vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrdn3 ready low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrstp rst ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrstn rst ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pre timer
* rppd into mim, so the width follows rc (about 160 k and 1.5 pF) and not the reference
* current, which spreads by more than two to one over the corners
xmrampon rampsup rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrramp rampsup ramp vss rppd w=0.5u l=300u
xcramp ramp vss cap_cmim w=32u l=32u
xmrampreset ramp rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi1p rampb ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n rampb ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p preb rampb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi2n preb rampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3p pre preb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi3n pre preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* fixed outputs, 10 units each but ib_gm and the bleed
* ib_gm has 8 units. The pair and its sense fingers then draw a fifth less, which improves IM3
* at tt and costs about 0.25 nV/rtHz of noise at ff_hot.
xmgm ib_gm pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xmlo ib_lo pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xmif ib_if pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=10
* the bleed's fixed part, 5 units, with the common-mode loop in if_buf sinking the rest
* ib_gm at 8 units lowers the bleed that the loads need. With 7 units here the loop's sink fell to
* half its current, and the quad current settled 140 ns later after enable at ss_cold.
xmbleed bleedlow nbias vss vss sg13_lv_nmos w=5u l=2u ng=5
xmbleedc ibp_bleed ncas bleedlow vss sg13_lv_nmos w=10u l=0.5u ng=5

* trim dac, pmos side
* 18 fixed units and a 0.375-unit lsb, so the output is 48 uA (1 + (code - 16)/64) and a code moves
* the supply by about 0.5 %. The quad current's step comes from the nmos side.
* the bits switch the unit gates, not the drains, to keep the output headroom
* The pass gates of bits 2 to 4 grow with the bit. At ss_cold pbias leaves the nmos pass barely on,
* and with 0.5u passes bit 4's gate lagged pbias by hundreds of ns after enable.
xmerr ib_err pbias vdd vdd sg13_lv_pmos w=36u l=1u ng=18
xmgp0n gp0 trim0 pbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgp0p gp0 trimb0 pbias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp0off gp0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmerr0 ib_err gp0 vdd vdd sg13_lv_pmos w=0.75u l=1u ng=1
xmgp1n gp1 trim1 pbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgp1p gp1 trimb1 pbias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmgp1off gp1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmerr1 ib_err gp1 vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1
xmgp2n gp2 trim2 pbias vss sg13_lv_nmos w=1u l=0.13u ng=1
xmgp2p gp2 trimb2 pbias vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmgp2off gp2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmerr2 ib_err gp2 vdd vdd sg13_lv_pmos w=3u l=1u ng=2
xmgp3n gp3 trim3 pbias vss sg13_lv_nmos w=2u l=0.13u ng=1
xmgp3p gp3 trimb3 pbias vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmgp3off gp3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmerr3 ib_err gp3 vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xmgp4n gp4 trim4 pbias vss sg13_lv_nmos w=4u l=0.13u ng=1
xmgp4p gp4 trimb4 pbias vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmgp4off gp4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmerr4 ib_err gp4 vdd vdd sg13_lv_pmos w=12u l=1u ng=6

* trim dac, nmos side: the quad current's replica, 4 fixed units and a one-unit lsb
xmtrim trimlow nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
xmtrimc ibp_cm ncas trimlow vss sg13_lv_nmos w=8u l=0.5u ng=4
xmgn0 gn0 trim0 nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn0off gn0 trimb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtrim0 trimlow0 gn0 vss vss sg13_lv_nmos w=1u l=2u ng=1
xmtrim0c ibp_cm ncas trimlow0 vss sg13_lv_nmos w=2u l=0.5u ng=1
xmgn1 gn1 trim1 nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn1off gn1 trimb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtrim1 trimlow1 gn1 vss vss sg13_lv_nmos w=2u l=2u ng=2
xmtrim1c ibp_cm ncas trimlow1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xmgn2 gn2 trim2 nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn2off gn2 trimb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtrim2 trimlow2 gn2 vss vss sg13_lv_nmos w=4u l=2u ng=4
xmtrim2c ibp_cm ncas trimlow2 vss sg13_lv_nmos w=8u l=0.5u ng=4
xmgn3 gn3 trim3 nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn3off gn3 trimb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtrim3 trimlow3 gn3 vss vss sg13_lv_nmos w=8u l=2u ng=8
xmtrim3c ibp_cm ncas trimlow3 vss sg13_lv_nmos w=16u l=0.5u ng=8
xmgn4 gn4 trim4 nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmgn4off gn4 trimb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtrim4 trimlow4 gn4 vss vss sg13_lv_nmos w=16u l=2u ng=16
xmtrim4c ibp_cm ncas trimlow4 vss sg13_lv_nmos w=32u l=0.5u ng=16

* outputs off while disabled
xmgmoff ib_gm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmlooff ib_lo enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmifoff ib_if enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmerroff ib_err enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmbleedoff ibp_bleed en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmtrimoff ibp_cm en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends bias
