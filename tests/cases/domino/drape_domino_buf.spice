* Behavioural domino buffer with fixed delays and levels, for the measurement test
* Y follows CLK & L through 20 kohm while rising and 40 kohm while falling, into 5 fF here and 5 fF in the
* bench, so 90 % takes ln(10) * 20k * 10f = 0.4605 ns and 10 % takes 0.9210 ns. L is set within picoseconds
* while A and CLK are above VDD/2 and cleared while CLK is low. With A low, Y sits at 0.2 * A and X at
* VDD - 0.5 * A.
.subckt drape_domino_buf A CLK Y VDD VSS
BX X VSS V=v(VDD) - 0.5 * v(A)
CL L VSS 1f
RL L VSS 1G
BL VSS L I=((v(A) > v(VDD) / 2 && v(CLK) > v(VDD) / 2) ? 1 - v(L) : 0) - (v(CLK) < v(VDD) / 2 ? v(L) : 0)
BT T VSS V=(v(CLK) > v(VDD) / 2 && v(L) > 0.5) ? v(VDD) : (v(A) < v(VDD) / 2 ? 0.2 * v(A) : 0)
BY VSS Y I=(v(T) - v(Y)) / (v(T) > v(Y) ? 20k : 40k)
CY Y VSS 5f
.ends
