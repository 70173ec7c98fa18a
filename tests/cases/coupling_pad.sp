Series resistors between the coupling bench's loads, known transmission

* Each branch has its own source: EMF, the collector load's R and L and a
* 1 nF block, then a series resistor, a 1 nF block and a base load's L and R.
* The transmission is read as the coupling bench reads it.

VS_b1_2 s_b1_2 0 dc 0 ac 1
RS_b1_2 s_b1_2 o_b1_2 41.51
LS_b1_2 o_b1_2 q_b1_2 126.2p
CS_b1_2 q_b1_2 a_b1_2 1n
RX_b1_2 a_b1_2 b_b1_2 100
CL_b1_2 b_b1_2 k_b1_2 1n
LL_b1_2 k_b1_2 l_b1_2 33.7p
RL_b1_2 l_b1_2 0 33.99

VS_b2_2 s_b2_2 0 dc 0 ac 1
RS_b2_2 s_b2_2 o_b2_2 41.51
LS_b2_2 o_b2_2 q_b2_2 126.2p
CS_b2_2 q_b2_2 a_b2_2 1n
RX_b2_2 a_b2_2 b_b2_2 1000
CL_b2_2 b_b2_2 k_b2_2 1n
LL_b2_2 k_b2_2 l_b2_2 48.5p
RL_b2_2 l_b2_2 0 68.92

VS_b3_2 s_b3_2 0 dc 0 ac 1
RS_b3_2 s_b3_2 o_b3_2 41.51
LS_b3_2 o_b3_2 q_b3_2 126.2p
CS_b3_2 q_b3_2 a_b3_2 1n
RX_b3_2 a_b3_2 b_b3_2 10000
CL_b3_2 b_b3_2 k_b3_2 1n
LL_b3_2 k_b3_2 l_b3_2 112p
RL_b3_2 l_b3_2 0 36.85

VS_b4_2 s_b4_2 0 dc 0 ac 1
RS_b4_2 s_b4_2 o_b4_2 41.51
LS_b4_2 o_b4_2 q_b4_2 126.2p
CS_b4_2 q_b4_2 a_b4_2 1n
RX_b4_2 a_b4_2 b_b4_2 100000
CL_b4_2 b_b4_2 k_b4_2 1n
LL_b4_2 k_b4_2 l_b4_2 39.2p
RL_b4_2 l_b4_2 0 22.27

VS_b1_1 s_b1_1 0 dc 0 ac 1
RS_b1_1 s_b1_1 o_b1_1 41.51
LS_b1_1 o_b1_1 q_b1_1 126.2p
CS_b1_1 q_b1_1 a_b1_1 1n
RX_b1_1 a_b1_1 b_b1_1 200
CL_b1_1 b_b1_1 k_b1_1 1n
LL_b1_1 k_b1_1 l_b1_1 33.7p
RL_b1_1 l_b1_1 0 33.99

VS_b2_1 s_b2_1 0 dc 0 ac 1
RS_b2_1 s_b2_1 o_b2_1 41.51
LS_b2_1 o_b2_1 q_b2_1 126.2p
CS_b2_1 q_b2_1 a_b2_1 1n
RX_b2_1 a_b2_1 b_b2_1 2000
CL_b2_1 b_b2_1 k_b2_1 1n
LL_b2_1 k_b2_1 l_b2_1 48.5p
RL_b2_1 l_b2_1 0 68.92

VS_b3_1 s_b3_1 0 dc 0 ac 1
RS_b3_1 s_b3_1 o_b3_1 41.51
LS_b3_1 o_b3_1 q_b3_1 126.2p
CS_b3_1 q_b3_1 a_b3_1 1n
RX_b3_1 a_b3_1 b_b3_1 20000
CL_b3_1 b_b3_1 k_b3_1 1n
LL_b3_1 k_b3_1 l_b3_1 112p
RL_b3_1 l_b3_1 0 36.85

VS_b4_1 s_b4_1 0 dc 0 ac 1
RS_b4_1 s_b4_1 o_b4_1 41.51
LS_b4_1 o_b4_1 q_b4_1 126.2p
CS_b4_1 q_b4_1 a_b4_1 1n
RX_b4_1 a_b4_1 b_b4_1 50
CL_b4_1 b_b4_1 k_b4_1 1n
LL_b4_1 k_b4_1 l_b4_1 39.2p
RL_b4_1 l_b4_1 0 22.27

.control
set wr_singlescale
set wr_vecnames
ac lin 3 78e9 80e9
let t_b1_2 = 2 * sqrt(@rs_b1_2[resistance] / @rl_b1_2[resistance]) * v(l_b1_2) / v(s_b1_2)
let t_b2_2 = 2 * sqrt(@rs_b2_2[resistance] / @rl_b2_2[resistance]) * v(l_b2_2) / v(s_b2_2)
let t_b3_2 = 2 * sqrt(@rs_b3_2[resistance] / @rl_b3_2[resistance]) * v(l_b3_2) / v(s_b3_2)
let t_b4_2 = 2 * sqrt(@rs_b4_2[resistance] / @rl_b4_2[resistance]) * v(l_b4_2) / v(s_b4_2)
wrdata coupling_c4_1.txt t_b1_2 t_b2_2 t_b3_2 t_b4_2
let t_b1_1 = 2 * sqrt(@rs_b1_1[resistance] / @rl_b1_1[resistance]) * v(l_b1_1) / v(s_b1_1)
let t_b2_1 = 2 * sqrt(@rs_b2_1[resistance] / @rl_b2_1[resistance]) * v(l_b2_1) / v(s_b2_1)
let t_b3_1 = 2 * sqrt(@rs_b3_1[resistance] / @rl_b3_1[resistance]) * v(l_b3_1) / v(s_b3_1)
let t_b4_1 = 2 * sqrt(@rs_b4_1[resistance] / @rl_b4_1[resistance]) * v(l_b4_1) / v(s_b4_1)
wrdata coupling_c4_2.txt t_b1_1 t_b2_1 t_b3_1 t_b4_1
.endc
.end
