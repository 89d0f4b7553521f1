.subckt tspc_divider clk out outb vdd vss

* INPUT LATCH
xp1 n1 q vdd vdd sg13_lv_pmos w=2u l=0.13u      ; data, pulls a high while clk is low
xp2 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u      ; clock switch in series with xp1
xn3 a q vss vss sg13_lv_nmos w=1u l=0.13u       ; pulls a low, unclocked

* PRECHARGE STAGE
xp4 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u     ; precharges b while clk is low
xn5 b a n2 vss sg13_lv_nmos w=2.5u l=0.13u      ; evaluate, wide because b must fall within half a period at ss
xn6 n2 clk vss vss sg13_lv_nmos w=2.5u l=0.13u  ; evaluate clock switch

* OUTPUT LATCH
xp7 q b vdd vdd sg13_lv_pmos w=3u l=0.13u       ; drives q high when b falls
xn8 q clk n3 vss sg13_lv_nmos w=1.5u l=0.13u    ; clock switch of the pull-down
xn9 n3 b vss vss sg13_lv_nmos w=1.5u l=0.13u    ; pull-down while b is high

* OUTPUT BUFFERS
xp10 out q vdd vdd sg13_lv_pmos w=2u l=0.13u    ; drives the next clock input and its route
xn10 out q vss vss sg13_lv_nmos w=1u l=0.13u
xp11 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ; complement for the logic
xn11 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u

cwq q vss 1f
.ends tspc_divider
