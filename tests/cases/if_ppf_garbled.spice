* IF polyphase filters A and B

* Element values come from scripts/place_if_poles.py, which writes them to cells/if_ppf_values.json.
* The wanted sequence has q leading i by 90 degrees, v(q_p) = +j v(i_p), v(i_n) = -v(i_p) and
* v(q_n) = -j v(i_p). Output phase k takes its resistor from input phase k and its capacitor from
* input phase k - 1 (i_p from q_n), so each stage passes the wanted sequence and notches the image
* sequence (q lagging i) at its pole.
* The last stage's i_p and q_p outputs of both filters are tied to out_p, and i_n and q_n to out_n.
* Every phase carries the same load this way, and a combiner resistor would only cost gain and add noise.
* Every rppd is 4 um wide, so that the shortest one (stage 1) keeps a local sigma near 0.2 %.
* Each cap_cmim has its bottom plate (MINUS) on the stage input, the lower impedance.

.subckt if_ppf a_i_p a_q_p a_i_n a_q_n b_i_p b_q_p b_i_n b_q_n out_p out_n vss

* Filter A, passes q_p leading i_p by 90 degrees

* Stage 1
XRa1_i_p a_i_p a1_i_p vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRa1_q_p a_q_p a1_q_p vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRa1_i_n a_i_n a1_i_n vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRa1_q_n a_q_n a1_q_n vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XCa1_i_p a1_i_p a_q_n cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCa1_q_p a1_q_p a_i_p cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCa1_i_n a1_i_n a_q_p cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCa1_q_n a1_q_n a_i_n cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole

* Stage 2
XRa2_i_p a1_i_p a2_i_p vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XRa2_q_p a1_q_p a2_q_p vss rppd w=4u l=2#u ; 1378.0 ohm, 39.6 MHz pole
XRa2_i_n a1_i_n a2_i_n vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XRa2_q_n a1_q_n a2_q_n vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XCa2_i_p a2_i_p a1_q_n cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCa2_q_p a2_q_p a1_i_p cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCa2_i_n a2_i_n a1_q_p cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCa2_q_n a2_q_n a1_i_n cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole

* Stage 3
XRa3_i_p a2_i_p a3_i_p vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRa3_q_p a2_q_p a3_q_p vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRa3_i_n a2_i_n a3_i_n vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRa3_q_n a2_q_n a3_q_n vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XCa3_i_p a3_i_p a2_q_n cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCa3_q_p a3_q_p a2_i_p cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCa3_i_n a3_i_n a2_q_p cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCa3_q_n a3_q_n a2_i_n cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole

* Stage 4
XRa4_i_p a3_i_p out_p vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRa4_q_p a3_q_p out_p vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRa4_i_n a3_i_n out_n vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRa4_q_n a3_q_n out_n vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XCa4_i_p out_p a3_q_n cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCa4_q_p out_p a3_i_p cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCa4_i_n out_n a3_q_p cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCa4_q_n out_n a3_i_n cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole

* Filter B, passes q_p leading i_p by 90 degrees

* Stage 1
XRb1_i_p b_i_p b1_i_p vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRb1_q_p b_q_p b1_q_p vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRb1_i_n b_i_n b1_i_n vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XRb1_q_n b_q_n b1_q_n vss rppd w=4u l=14.9u ; 982.8 ohm, 47.0 MHz pole
XCb1_i_p b1_i_p b_q_n cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCb1_q_p b1_q_p b_i_p cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCb1_i_n b1_i_n b_q_p cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole
XCb1_q_n b1_q_n b_i_n cap_cmim w=47.875u l=47.875u ; 3.446 pF with fringe, 47.0 MHz pole

* Stage 2
XRb2_i_p b1_i_p b2_i_p vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XRb2_q_p b1_q_p b2_q_p vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XRb2_i_n b1_i_n b2_i_n vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XRb2_q_n b1_q_n b2_q_n vss rppd w=4u l=21u ; 1378.0 ohm, 39.6 MHz pole
XCb2_i_p b2_i_p b1_q_n cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCb2_q_p b2_q_p b1_i_p cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCb2_i_n b2_i_n b1_q_p cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole
XCb2_q_n b2_q_n b1_i_n cap_cmim w=44.025u l=44.025u ; 2.914 pF with fringe, 39.6 MHz pole

* Stage 3
XRb3_i_p b2_i_p b3_i_p vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRb3_q_p b2_q_p b3_q_p vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRb3_i_n b2_i_n b3_i_n vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XRb3_q_n b2_q_n b3_q_n vss rppd w=4u l=29.555u ; 1932.2 ohm, 26.3 MHz pole
XCb3_i_p b3_i_p b2_q_n cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCb3_q_p b3_q_p b2_i_p cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCb3_i_n b3_i_n b2_q_p cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole
XCb3_q_n b3_q_n b2_i_n cap_cmim w=45.615u l=45.615u ; 3.128 pF with fringe, 26.3 MHz pole

* Stage 4
XRb4_i_p b3_i_p out_p vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRb4_q_p b3_q_p out_p vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRb4_i_n b3_i_n out_n vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XRb4_q_n b3_q_n out_n vss rppd w=4u l=41.545u ; 2709.0 ohm, 31.2 MHz pole
XCb4_i_p out_p b3_q_n cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCb4_q_p out_p b3_i_p cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCb4_i_n out_n b3_q_p cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole
XCb4_q_n out_n b3_i_n cap_cmim w=35.365u l=35.365u ; 1.882 pF with fringe, 31.2 MHz pole

.ends if_ppf
