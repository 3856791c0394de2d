* ------------------------------------------------------------------------------
* lazslew_wta.spice : winner-take-all input stage, two folded FVFs
* ------------------------------------------------------------------------------

.subckt lazslew_wta vdd vss inp inm nbias pdb a b

* ------------------------------------------------------------------------------
* Input pair and followers
* ------------------------------------------------------------------------------

* Bulks go to S, not vdd. With the nwell at vdd the body effect adds about
* 0.4 V to VSG and S runs out of headroom at in = 1.6 V on a 3.0 V supply.
XM1   a   inp  s    s    sg13_hv_pmos  w=48u  l=0.4u  ng=12  ; 19 um2 of gate, so turning on for a step pulls under 0.1 pC through the 10 kOhm source
XM2   b   inm  s    s    sg13_hv_pmos  w=48u  l=0.4u  ng=12  ; matches XM1
XM3   xp  inp  s    s    sg13_hv_pmos  w=19.2u l=0.4u ng=6   ; pair to follower ratio 2.5, so the pair rests at 2.5 I_B
XM4   xm  inm  s    s    sg13_hv_pmos  w=19.2u l=0.4u ng=6   ; matches XM3

* shunts
XCS   s   vdd  cap_cmim  w=18.3u l=18.3u                     ; 0.5 pF holds S while the other follower takes over, which halves the input kick
XM5   s   gp   vdd  vdd  sg13_hv_pmos  w=40u  l=0.5u  ng=8   ; 2 mA at VSG = 2.3 V, the class AB peak with margin over 1 mA
XM6   s   gm   vdd  vdd  sg13_hv_pmos  w=40u  l=0.5u  ng=8   ; matches XM5

* ------------------------------------------------------------------------------
* Folds
* ------------------------------------------------------------------------------

* inp side
XM13  xp  yp   vss  vss  sg13_hv_nmos  w=2.1u l=0.5u  ng=1   ; X sink, 2u for gm against the load of XR3 and 0.1u more to keep the fold's rest current with 0.3 V less drain
XM15  fp  yp   vss  vss  sg13_hv_nmos  w=1u   l=0.5u  ng=1   ; half of the follower current by size
XM17  fp  fp   vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; 0.5u fold lengths keep the x and f poles above 200 MHz with their wiring, 1u left 23 deg of FVF margin in the class AB state
XM19  gp  fp   vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; 1:1 from XM17, so G is pushed by half the follower current
XM21  gp  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; fixed sink, I_B / 4 from the 1.25 uA sink line
XM23  lp  ym   vss  vss  sg13_hv_nmos  w=1u   l=1u    ng=1   ; a quarter of the other follower's current, pulls G down when that side swings
XM39  gp  nbias lp  vss  sg13_hv_nmos  w=3u   l=1u    ng=1   ; caps that pull near 15 uA, enough for an idle G to take over the end of a step, not so much that S is driven past its follower level
XM25  gp  vcl  vss  vdd  sg13_hv_pmos  w=0.5u l=0.5u  ng=1   ; clamp, a quarter of XM28, so it carries about 0.2 uA at balance
XC5   gp  vdd  cap_cmim  w=5.8u  l=5.8u                      ; 50 fF, FVF crossover near 20 MHz
XC7   gp  xp   cap_cmim  w=3.6u  l=3.6u                      ; 19 fF lead past the fold poles and the load of XR3, which a larger C5 would buy by slowing G

* inm side
XM14  xm  ym   vss  vss  sg13_hv_nmos  w=2.1u l=0.5u  ng=1   ; matches XM13
XM16  fm  ym   vss  vss  sg13_hv_nmos  w=1u   l=0.5u  ng=1   ; matches XM15
XM18  fm  fm   vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; matches XM17
XM20  gm  fm   vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; matches XM19
XM22  gm  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; matches XM21
XM24  lm  yp   vss  vss  sg13_hv_nmos  w=1u   l=1u    ng=1   ; matches XM23
XM40  gm  nbias lm  vss  sg13_hv_nmos  w=3u   l=1u    ng=1   ; matches XM39
XM26  gm  vcl  vss  vdd  sg13_hv_pmos  w=0.5u l=0.5u  ng=1   ; matches XM25
XC6   gm  vdd  cap_cmim  w=5.8u  l=5.8u                      ; matches XC5
XC8   gm  xm   cap_cmim  w=3.6u  l=3.6u                      ; matches XC7

* ------------------------------------------------------------------------------
* X level shift
* ------------------------------------------------------------------------------

* The sink gate lines yp and ym sit a resistor drop above X, so the follower
* keeps its window at in = 0.4 V while the X sinks keep theirs. The drop
* follows rppd and the sink line, not either threshold. The mirrors of each
* sink hang on its line too, since on X they would be cut off and both shunts
* would turn on.
XR3   yp  xp   vss  rppd  w=0.5u l=432u                      ; 0.28 V at one sink unit, so X keeps the follower 0.25 V inside its window at the sf_hot crossing; 0.5u for the least capacitance per ohm
XC9   yp  xp   cap_cmim  w=8u    l=8u                        ; 96 fF, holds yp to X past 5 MHz, so the sink does not ring against the capacitance of XR3 on yp
XM58  yp  yb   vdd  vdd  sg13_hv_pmos  w=1u   l=4u    ng=1   ; copy of XM56 into the drop
XM59  xp  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; sink unit, takes the drop current back out of X
XR4   ym  xm   vss  rppd  w=0.5u l=432u                      ; matches XR3
XC10  ym  xm   cap_cmim  w=8u    l=8u                        ; matches XC9
XM60  ym  yb   vdd  vdd  sg13_hv_pmos  w=1u   l=4u    ng=1   ; matches XM58
XM61  xm  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; matches XM59

* source gate line, pulled to vdd in power-down
XM56  yb  yb   vdd  vdd  sg13_hv_pmos  w=1u   l=4u    ng=1   ; PMOS unit of the drop sources
XM57  yb  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; sink unit, 1.25 uA
XM62  yb  pdb  vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; holds XM58 and XM60 off, so yp and ym fall to X

* ------------------------------------------------------------------------------
* Hand-over pair
* ------------------------------------------------------------------------------

* The diode pair damps the difference of the two G nodes, as the clamps did at
* balance, but leaves their common mode to the FVF loops. With their full gain
* there the tail current no longer follows the rectified error or the input
* level. Its tail bounds the pair, so a full step keeps its class AB drive.
XM66  gp  gp   gtail vss  sg13_hv_nmos  w=2u   l=1u    ng=1   ; weak inversion for the most damping per uA of tail, 8u/1u added 2.7 % to the open-switch overshoot
XM67  gm  gm   gtail vss  sg13_hv_nmos  w=2u   l=1u    ng=1   ; matches XM66
XM68  gtail nbias vss vss sg13_hv_nmos  w=1u   l=4u    ng=1   ; one sink unit, about what the clamps carried at balance

* ------------------------------------------------------------------------------
* Clamp level
* ------------------------------------------------------------------------------

* A losing G would run to vdd. The clamps stop it before its shunt is off, so
* that the takeover is quick. At balance they must stay nearly off, because a
* clamp that conducts there loads the common mode of both FVF loops, and the
* tail current then follows the input level (second harmonic).
XM27  vr  vr   vdd  vdd  sg13_hv_pmos  w=5u   l=0.5u  ng=1   ; 5 uA idle left a second harmonic under mismatch
XM28  vcl vcl  vr   vdd  sg13_hv_pmos  w=2u   l=0.5u  ng=1   ; clamp reference, four times XM25 and XM26
XM29  vcl nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; 1.25 uA

* ------------------------------------------------------------------------------
* Power-down pulls, on while pdb is low
* ------------------------------------------------------------------------------

* G at vdd turns the shunts off. vcl goes to vdd with it: left to rise through
* XM27 and XM28 in subthreshold, it would keep the clamps on from the G pulls
* with over 1.2 V of gate drive for milliseconds at the cold corners.
XM43  gp  pdb  vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; against the 15 uA cap of XM39, small for the load on G
XM44  gm  pdb  vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; matches XM43
XM45  vcl pdb  vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; against 1.25 uA of XM29 while nbias falls

.ends lazslew_wta
