.subckt sense_core bl blb vpre pre iso saeb done doneb vbp trimp3 trimp2 trimp1 trimp0
+ trimn3 trimn2 trimn1 trimn0 trimhalfp trimhalfn sao sabo vdd vss

* precharge and equalize
* minimum width: each drain on a line costs about 0.3 ff. lvt, because a standard gate at vdd
* over a source at vdd/3 keeps some 0.1 v of overdrive at ss_cold, and the lines that a write
* leaves at the rails settle through these switches
xpre_bl bl pre vpre vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_blb blb pre vpre vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xequalize bl pre blb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch node precharge
* every access leaves one node at vdd. through the isolation gates alone it came back with
* the same 0.1 v of overdrive, and on a die with one slow gate at ss_cold it still stood some
* 60 mv high when the next access began (the note on the latch node precharge). lvt, drawn in
* the isolation gates' strips, sharing the node's column
xpre_sa sa pre vpre vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpre_sab sab pre vpre vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* isolation gates
* minimum width: the channel that sits on the latch node while they are open counts in the
* bitline's capacitance, and the restore through them has the rest of the access half. lvt,
* because a standard gate over a source near vdd/3 keeps some 0.1 v of overdrive at ss_cold,
* and on a die with one slow gate the node lagged its line by 9 mv when iso fell in a read
xiso_sa bl iso sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xiso_sab blb iso sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* firing pair, the preamplifier
* lvt in its own well at tail_p: 1.62 v leaves no room for a standard or body-raised pmos
* above a vdd/3 node and a header
* 4 um x 0.35 um, the shortest lvt length: about the area of 3 um x 0.5 um (13 mv sigma of
* vt difference) with more gain before done, 7 at tt and at least 4.7 at every corner
xpair_sa sa sab tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_sab sab sa tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* restoring pair, the latch, no path to vss until done
* it decides at done on the preamplified difference, so its offset reaches the input divided
* by that gain. 0.3 um length: 14 mv sigma against 27 mv at the minimum, 2.2 mv at the input
* at tt, for about 1 ff more on each node
xpull_sa sa sab tail_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_sab sab sa tail_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias-limited header
* 5x the bias diode in iso_timer, 40 ua at tt. the nodes rise together with the tail before
* the pair regenerates, and a unit's shift follows that rise more than the current: a quarter
* of the current took only 12 % off the step. at 4x an access within 0.1 mv of balance on a
* die at ss_cold was still unresolved 7.5 ns after acc, and 5x resolved it 0.95 ns sooner
* (the note on near-balanced accesses)
xheader_source header vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader_switch tail_p saeb header vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail holds
* every access ends with the full header on, so tail_p would enter the precharge at vdd and
* bleed through the pair into the nodes and lines for some 6 ns. it is held at vpre while pre
* is high, which also keeps it off vpre during a write. held on through the charge sharing,
* the pair drained the higher node into vpre instead (the note on the tail hold)
xhold tail_p pre vpre vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the footer leaves tail_n at 0 v after every access, and the restoring pair lifts it back only
* in weak inversion, over microseconds, so a read after an idle fired from another tail than a
* read after an access. tail_n is tied to tail_p, and so to vpre, while pre is high. both holds
* are drawn as two mirrored lvt fingers of 0.42 um at the ends of the precharge strip
xhold_n tail_n pre tail_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.84 ps=1.42

* full-strength header and footer for the restore
xheader_full tail_p doneb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfooter tail_n done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bank on sa
* a selected unit is its own mos capacitor, gate at vdd over a channel near vdd/3. lvt keeps
* it in strong inversion while the firing pair lifts the node. a unit switches about
* cox x 0.42 um x (l - 0.03 um), and the kit has no gate short enough for the smallest unit on
* this node, so unit 1 is the difference of two gates on the node, one on the bit and one on
* its complement. units 2, 4 and 8 are single gates of 0.24, 0.48 and 0.96 um of switched
* length, sized for the range in a read of a row, where the bank shifts the offset less than
* on the latch fixture. unit 1 switches 0.115 um, since a longer gate on its bit crowds the
* drawn contacts
xtrim_sa0_on sa trimp0 sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.265 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xtrim_sa0_off sa trimp0b sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sa1 sa trimp1 sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sa2 sa trimp2 sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.51 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sa3 sa trimp3 sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.99 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* half unit on sa, trim mode only
* it opposes the sa bank by taking the difference of two gates off sa, so its shift shrinks
* with the steps as the bank fills. a half unit on the other node kept its size and outgrew
* half a step at the top codes
xhalf_sa_off sa trimhalfnb sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.21 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xhalf_sa_on sa trimhalfn sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* trim bank on sab
xtrim_sab0_on sab trimn0 sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.265 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xtrim_sab0_off sab trimn0b sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sab1 sab trimn1 sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sab2 sab trimn2 sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.51 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xtrim_sab3 sab trimn3 sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.99 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* half unit on sab
xhalf_sab_off sab trimhalfpb sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.21 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xhalf_sab_on sab trimhalfp sab vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* complements of unit 1 and the half units
xinvert_trimp0_p trimp0b trimp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimp0_n trimp0b trimp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimn0_p trimn0b trimn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimn0_n trimn0b trimn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimhalfp_p trimhalfpb trimhalfp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimhalfp_n trimhalfpb trimhalfp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimhalfn_p trimhalfnb trimhalfn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_trimhalfn_n trimhalfnb trimhalfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* long weak nmos: threshold near 0.85 v at tt, well above vdd/3, and little current while
* idle there. a minimum nmos on the node stacked under a device off it took some 0.6 ff off each
* node but moved the trip with the corner, and near-balanced accesses then resolved too late at
* ss_cold (the note on the lighter output buffer)
xbuffer_sa_p sa_n sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_sa_n sa_n sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_sa_p sao sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_sa_n sao sa_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xbuffer_sab_p sab_n sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_sab_n sab_n sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_sab_p sabo sab_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_sab_n sabo sab_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_core
