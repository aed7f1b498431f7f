Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and fix.

Behavioural line ate the 30% input pulse
----------------------------------------
The first behavioural stage was a switched RC, and the 500 ps high phase of a
30% reference at 600 MHz shrank stage by stage until tap 8 lost edges. The
detector then saw one feedback edge in several cycles and pumped vctrl to the
rail. Cause: an RC output never reaches the rail within the pulse, so each stage
switches back earlier than it switched on. Fix: the behavioural stage ramps at a
constant current, as a starved inverter does, and passes a pulse as long as the
high phase exceeds about 2d (2.4d at 600 MHz and 30%). The same margin binds the
transistor line.
