* adder digit level, settling and supply over all 147 codes

* supply, bias and timing
.param vmid={vdd/2} lvl={vdd/15} tedge=0.1n
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vref 0 {vmid}
ibias vdd ibias 10u

* codes in the order of the table, one a period
.include $ROOT/benches/sd4_digit_codes.inc

xdut x y carry_in_a carry_in_b carry_out_a carry_out_b sum reset vref ibias vdd vss sd4_digit

* loads: 0.4 pF on sum, the upper digit's carry-in unit and wiring on each carry line
cload sum vss 0.4p
xla carry_out_a vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xlb carry_out_b vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
cwa carry_out_a vss 10f
cwb carry_out_b vss 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sum vref vdd vsup#branch

* A max step of 0.1 ns reads every sum within 0.25 mV and every settling time within 0.35 ns of a 0.02 ns
* run (tt, schematic, codes 0 to 76 and 77 to 146 in two decks) in a fifth of the time. The 0.02 ns run of
* the whole sequence stops with timestep too small at 7741 ns, although the same code passes at 41 ns.
tran 0.1n 14700n

* write the waveforms for python3 -m karsum.codes
wrdata codes_waveforms.txt v(sum) v(vref) v(vdd) i(vsup)
.endc
.end
