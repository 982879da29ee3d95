* Micromixer top level

* Estimated wire loads between the cells
* The quad sits on the RF stage's top edge, tail stub on tail stub, so the tails between the two
* extracted cells are a joint of a few um of Metal3.
.subckt mixer_wires TAILP TAILN QBP QBN XP XN VSS
xtailp TAILP VSS cparasitic C=2f
xtailn TAILN VSS cparasitic C=2f
xqbp QBP VSS cparasitic C=15f
xqbn QBN VSS cparasitic C=15f
xxp XP VSS cparasitic C=30f
xxn XN VSS cparasitic C=30f
.ends mixer_wires

* Front end up to the quad collectors, with the quad-base bias ends brought out
.subckt mixer_front VDD VSS RFIN LOP LON IREF BQP BQN VBQ NB XP XN
xbias VDD VSS IREF VB1 VBQ VLO NB bias
xrf RFIN VB1 TAILP TAILN VSS rf_stage
xlo VDD VSS LOP LON VLO BQP BQN NB QBP QBN lo_buffer
xquad QBP QBN TAILP TAILN XP XN VSS quad
xwires TAILP TAILN QBP QBN XP XN VSS mixer_wires
.ends mixer_front

* Mixer core, quad-base bias ends still brought out
.subckt mixer_core VDD VSS RFIN LOP LON IFP IFN IREF GAIN BQP BQN VBQ
xfront VDD VSS RFIN LOP LON IREF BQP BQN VBQ NB XP XN mixer_front
xif VDD VSS XP XN GAIN NB IFP IFN if_tia
.ends mixer_core

* Mixer as used, quad bases biased from VBQ
.subckt mixer VDD VSS RFIN LOP LON IFP IFN IREF GAIN
xcore VDD VSS RFIN LOP LON IFP IFN IREF GAIN VBQ VBQ VBQ mixer_core
.ends mixer
