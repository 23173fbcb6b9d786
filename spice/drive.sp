* drive: code gating, band select and inverted enable
.subckt drive vdd vss en band q0 q1 q2 q3 q4 bandsel dq0 dq1 dq2 dq3 dq4 enb

* enable buffer
xbuf_en en_buf en vdd vss sg13g2_buf_2              $ fans out to five gates

* code gated by enable
xand_q0 dq0 q0 en_buf vdd vss sg13g2_and2_1         $ small switch gates, edges are not critical
xand_q1 dq1 q1 en_buf vdd vss sg13g2_and2_1         $ small switch gates, edges are not critical
xand_q2 dq2 q2 en_buf vdd vss sg13g2_and2_1         $ small switch gates, edges are not critical
xand_q3 dq3 q3 en_buf vdd vss sg13g2_and2_1         $ small switch gates, edges are not critical
xand_q4 dq4 q4 en_buf vdd vss sg13g2_and2_1         $ small switch gates, edges are not critical

* band and enable inversions
xinv_band bandsel band vdd vss sg13g2_inv_2         $ the bank switch gate is wide
xinv_en enb en vdd vss sg13g2_inv_1                 $ light load

.ends drive
