# Sequencer: sel moves while latch is still high

Seen: the first logic bench checked that sel never moves while latch is high, as the comment
above the sel register claimed. It failed 13 times in 44 cases, once in every sample whose
decision moves the flag (settle_64_set, settle_64_clear, settle_0_set, settle_255_set, the three
strobe-length cases, the four reset cases and twice in hold_ramp).

Cause: sel is loaded with on & flag at every rising edge. The flag is written in the cap half
(66.5 to 67.0 at settle 64), so the rising edge at 67.0 that ends cap moves sel while latch
stays high until 67.5. The comment was wrong, not the timing. By 67.0 the latch has regenerated
(within 20 ns of latch_h rising) and ls_down no longer listens, and sel_h reaches the tap through
a level shifter and the tap switch, while cap drives the flag latch's write gate directly. In
hold the tap then has a whole cycle before the next decision at 68.0.

A change was tried on a copy: sel loaded on the falling edge while dec_a is low, so that it moves
at 67.5 with latch. It passes the first check, but moves the tap on the same edge as latch falls
and leaves it half a cycle before the next hold decision, and it changes the hold timing that the
trip and decide benches were built on. It was not adopted.

Change: the RTL comment now says when sel moves. The bench checks what the decision needs: sel
holds from latch's rise until cap has fallen (check sel_in_decision). A sequencer that drives sel
straight from the flag fails it 15 times.

Not shown: the order of cap's fall and sel_h's arrival at the tap in the whole circuit was not
measured; it follows from the paths above. The ramp bench's cap-to-latch figure (design review
DR-1) covers cap inside latch only.
