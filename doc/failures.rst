Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

Bias locked in a false state by a clamp
---------------------------------------

A weak clamp on VN, driven by the start-up node, was tried to make the zero-current state of the
bias core stable at every corner. At ss_cold on the 1 ms ramp the clamp and the injector held each
other in a false state at 0.86 uA, with the start-up branch carrying 32% of the bias. The start-up
block bench (``bias``) caught it with a settling time of 20 us. Cause: two devices on VN pulling
against each other have a stable point between the two proper states. Fix: the clamp was removed.
The core now starts from leakage at tt and ff_hot when the start-up device is missing, which is
harmless, and keeps its zero state at ss_cold, where the planted start-up fault is aimed.

Cascode-less bias current moved with the supply
-----------------------------------------------

Without a cascode the drain of the degenerated device of the bias core followed VDD, and drain
induced barrier lowering moved the output current by 4.5% over 1.62 to 1.98 V. Fix: an
nfet_01v8_lvt cascode with its gate on VN holds that drain near 0.11 V, which leaves 0.85%.

Bench values lost between operating points
------------------------------------------

A deck that compared two operating points read an empty vector, because every ``op`` opens a new
plot and a vector of the old plot is no longer in scope. Fix: the benches carry values from one
analysis to the next as control variables (``set name = $&vector``), and each Tian injection run
writes its own file, which the post script pairs.

Start-up bench passing a bias that never settles
------------------------------------------------

The first bias start-up bench ended its record 20 us after the 1 ms ramp, so an output that never
settled read exactly 20 us and met a 20 us limit. Fix: the record runs 40 us past the ramp, and the
channel's start-up measurement refuses a figure when the output still moves in its final window.
