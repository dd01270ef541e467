* IIR output capacitor

.subckt output ap an bp bn join vdd vss

* half A, read at outp and outn
* 4 x 26.7 um square: 4.3 pF, half of the 8.6 pF that keeps the IIR corner with C_S = 0.94 pF
xca0 ap an cap_cmim w=26.7u l=26.7u
xca1 ap an cap_cmim w=26.7u l=26.7u
xca2 ap an cap_cmim w=26.7u l=26.7u
xca3 ap an cap_cmim w=26.7u l=26.7u

* half B, fed by samplers 1 to 3
xcb0 bp bn cap_cmim w=26.7u l=26.7u
xcb1 bp bn cap_cmim w=26.7u l=26.7u
xcb2 bp bn cap_cmim w=26.7u l=26.7u
xcb3 bp bn cap_cmim w=26.7u l=26.7u

* join switches
* 40 um: 16 ohm, 45 ps against the two halves in series, so the halves move as one within a sample
xjp ap join bp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p ad=8.5p ps=53.4u pd=53.4u
xjn an join bn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p ad=8.5p ps=53.4u pd=53.4u

* common-mode resistors
* 98 um: 50 kohm to vss, a differential leak of 0.04 dB on the IIR gain
xrap ap vss vss rppd w=0.5u l=98u b=0
xran an vss vss rppd w=0.5u l=98u b=0
xrbp bp vss vss rppd w=0.5u l=98u b=0
xrbn bn vss vss rppd w=0.5u l=98u b=0

* wire estimates
* bottom plates and routing
cw_ap ap vss 40f
cw_an an vss 60f
cw_bp bp vss 40f
cw_bn bn vss 60f

.ends output
