.include common.sp
.subckt deserializer se so dqs dqsb rd_en rd_phase ck0 ck4 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
ain [se so dqs dqsb rd_en rd_phase ck0 ck4] [dse dso ddqs ddqsb den dphase dck0 dck4] bhv_adc
aclr den clr bhv_inv
await1 ddqs se_clk bhv_wait
await2 ddqsb so_clk bhv_wait
await3 so_clk move_clk bhv_wait
ae0 e3 se_clk NULL clr e0 NULL bhv_dff
aesel0 [e0 dse] etake0 bhv_and
aenk0 e0 enk0 bhv_inv
aekeep0 [enk0 ecap0] ehold0 bhv_and
aed0 [etake0 ehold0] enext0 bhv_or
aec0 enext0 se_clk NULL NULL ecap0 NULL bhv_dff
ae1 e0 se_clk NULL clr e1 NULL bhv_dff
aesel1 [e1 dse] etake1 bhv_and
aenk1 e1 enk1 bhv_inv
aekeep1 [enk1 ecap1] ehold1 bhv_and
aed1 [etake1 ehold1] enext1 bhv_or
aec1 enext1 se_clk NULL NULL ecap1 NULL bhv_dff
ae2 e1 se_clk clr NULL e2 NULL bhv_dff
aesel2 [e2 dse] etake2 bhv_and
aenk2 e2 enk2 bhv_inv
aekeep2 [enk2 ecap2] ehold2 bhv_and
aed2 [etake2 ehold2] enext2 bhv_or
aec2 enext2 se_clk NULL NULL ecap2 NULL bhv_dff
ae3 e2 se_clk NULL clr e3 NULL bhv_dff
aesel3 [e3 dse] etake3 bhv_and
aenk3 e3 enk3 bhv_inv
aekeep3 [enk3 ecap3] ehold3 bhv_and
aed3 [etake3 ehold3] enext3 bhv_or
aec3 enext3 se_clk NULL NULL ecap3 NULL bhv_dff
ao0 o3 so_clk NULL clr o0 NULL bhv_dff
aosel0 [o0 dso] otake0 bhv_and
aonk0 o0 onk0 bhv_inv
aokeep0 [onk0 ocap0] ohold0 bhv_and
aod0 [otake0 ohold0] onext0 bhv_or
aoc0 onext0 so_clk NULL NULL ocap0 NULL bhv_dff
ao1 o0 so_clk NULL clr o1 NULL bhv_dff
aosel1 [o1 dso] otake1 bhv_and
aonk1 o1 onk1 bhv_inv
aokeep1 [onk1 ocap1] ohold1 bhv_and
aod1 [otake1 ohold1] onext1 bhv_or
aoc1 onext1 so_clk NULL NULL ocap1 NULL bhv_dff
ao2 o1 so_clk clr NULL o2 NULL bhv_dff
aosel2 [o2 dso] otake2 bhv_and
aonk2 o2 onk2 bhv_inv
aokeep2 [onk2 ocap2] ohold2 bhv_and
aod2 [otake2 ohold2] onext2 bhv_or
aoc2 onext2 so_clk NULL NULL ocap2 NULL bhv_dff
ao3 o2 so_clk NULL clr o3 NULL bhv_dff
aosel3 [o3 dso] otake3 bhv_and
aonk3 o3 onk3 bhv_inv
aokeep3 [onk3 ocap3] ohold3 bhv_and
aod3 [otake3 ohold3] onext3 bhv_or
aoc3 onext3 so_clk NULL NULL ocap3 NULL bhv_dff
ano0 o0 no0 bhv_inv
ahs0 [o0 ecap0] htake0 bhv_and
ahk0 [no0 h0] hkeep0 bhv_and
ahd0 [htake0 hkeep0] hnext0 bhv_or
ah0 hnext0 move_clk NULL NULL h0 NULL bhv_dff
ahs1 [o0 ocap0] htake1 bhv_and
ahk1 [no0 h1] hkeep1 bhv_and
ahd1 [htake1 hkeep1] hnext1 bhv_or
ah1 hnext1 move_clk NULL NULL h1 NULL bhv_dff
ahs2 [o0 ecap1] htake2 bhv_and
ahk2 [no0 h2] hkeep2 bhv_and
ahd2 [htake2 hkeep2] hnext2 bhv_or
ah2 hnext2 move_clk NULL NULL h2 NULL bhv_dff
ahs3 [o0 ocap1] htake3 bhv_and
ahk3 [no0 h3] hkeep3 bhv_and
ahd3 [htake3 hkeep3] hnext3 bhv_or
ah3 hnext3 move_clk NULL NULL h3 NULL bhv_dff
ahs4 [o0 ecap2] htake4 bhv_and
ahk4 [no0 h4] hkeep4 bhv_and
ahd4 [htake4 hkeep4] hnext4 bhv_or
ah4 hnext4 move_clk NULL NULL h4 NULL bhv_dff
ahs5 [o0 ocap2] htake5 bhv_and
ahk5 [no0 h5] hkeep5 bhv_and
ahd5 [htake5 hkeep5] hnext5 bhv_or
ah5 hnext5 move_clk NULL NULL h5 NULL bhv_dff
ahs6 [o0 ecap3] htake6 bhv_and
ahk6 [no0 h6] hkeep6 bhv_and
ahd6 [htake6 hkeep6] hnext6 bhv_or
ah6 hnext6 move_clk NULL NULL h6 NULL bhv_dff
ahs7 [o0 ocap3] htake7 bhv_and
ahk7 [no0 h7] hkeep7 bhv_and
ahd7 [htake7 hkeep7] hnext7 bhv_or
ah7 hnext7 move_clk NULL NULL h7 NULL bhv_dff
anph dphase nphase bhv_inv
am0 [dck0 nphase] m0 bhv_and
am4 [dck4 dphase] m4 bhv_and
amux [m0 m4] byte_clk bhv_or
ab0 h0 byte_clk NULL NULL b0 NULL bhv_dff
ab1 h1 byte_clk NULL NULL b1 NULL bhv_dff
ab2 h2 byte_clk NULL NULL b2 NULL bhv_dff
ab3 h3 byte_clk NULL NULL b3 NULL bhv_dff
ab4 h4 byte_clk NULL NULL b4 NULL bhv_dff
ab5 h5 byte_clk NULL NULL b5 NULL bhv_dff
ab6 h6 byte_clk NULL NULL b6 NULL bhv_dff
ab7 h7 byte_clk NULL NULL b7 NULL bhv_dff
aout [b0 b1 b2 b3 b4 b5 b6 b7] [q0 q1 q2 q3 q4 q5 q6 q7] bhv_dac
.ends deserializer
