# Simulation: Icarus 13 misreads $isunknown of a concatenation

Seen: the first logic bench run reported about 13,000 unknown outputs while every output bit
printed as 0 or 1.

Cause: in Icarus Verilog 13.0, $isunknown({a, b}) returned 1 with a and b both 0. The same call
on a vector variable or a single bit gave the right answer.

Change: the logic bench and the reset test count unknown bits one at a time, comparing each with
1'bx and 1'bz.

Run: a four-line module in Icarus 13.0 (-g2012), not kept, then `make logic reset` at commit
e8601b7.

Result: the bench's unknown-output count fell to 0 on the unchanged RTL, and the reset test
counts 21 unknown bits when the reset of sel is removed in a copy of the RTL.
