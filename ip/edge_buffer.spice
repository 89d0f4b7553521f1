.subckt edge_buffer in out tap vdd vss

* One copy takes the reference pin and one the last divider stage, so the PFD and the phase window
* see the same edge and the same delay on both inputs at every corner, whatever edge the reference
* pin brings. out goes to the PFD and the phase window; tap goes to the ref/2 or fb/2 halver, whose
* clock load differs with its state from one cycle to the next and so never reaches the timed edge.
* The input sees two gates, a load that never changes.

* PFD AND WINDOW DRIVER
* out drives 200 um of wire (40 fF) and the two receivers (3 um each), about 55 fF. The last chain
* stage's output inverter (2 um) gives an 80 ps edge at ss, so four stages at a fan-out of about
* 2.5 sharpen it to about 45 ps from 20 to 80% at ss (31 ps at tt).
xp1 o1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; first stage, as a chain stage's output inverter
xn1 o1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half the pmos width, mid-rail threshold
xp2 o2 o1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1   ; 2.5 times the first
xn2 o2 o1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; half the pmos width
xp3 o3 o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1  ; 2.5 times the second
xn3 o3 o2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1   ; half the pmos width
xp4 out o3 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=1 ; drives the wire and the receivers
xn4 out o3 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 ; half the pmos width

* HALVER TAP
* A halver's clock input (or the ref/2 inverter) and 20 um of wire, about 10 fF; its edge is not timed.
xp5 t1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; minimum load on the input
xn5 t1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the pmos width
xp6 tap t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as a chain stage's output inverter
xn6 tap t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; half the pmos width

cwo1 o1 vss 1f  ; 5 um between the stages
cwo2 o2 vss 1f  ; 5 um
cwo3 o3 vss 2f  ; 10 um to the wide last stage
cwt1 t1 vss 1f  ; 5 um
.ends edge_buffer
