# The adaptive tail's first detector latched the core

The first adaptive tail sensed the input with a flipped follower: a replica device on the sensed common mode held a node one gate-source voltage below it, the two inputs drove resistors into that node through followers, and the follower's sink with a ten-times copy took the extra current into the midpoint. About 0.15 V above the rest common mode the replica left saturation, the detector then saw both inputs high and sank about 230 uA, which node 2's loads and injectors could not supply. gm2 turned off, node 1 rose to 1.87 V and node 2 fell to 0.26 V, and the core's operating point at ff_hot landed in that state.

Fix: the detector is now a degenerated differential pair with its own two sinks, so that a common-mode move changes neither side's current, and with both inputs near vdd or at ground both sides carry the same current or none. Swept together from 0.3 V to vdd, the two inputs moved the extra current by at most 0.4, 6 and 15 uA at ss_cold, tt and ff_hot (in a scratch deck, before the return path below). A second latched state then appeared at tt with node 2 offset by 0.35 V and node 1's common mode at 0.65 V: the extra current left node 2 through gm1's pair, and the node's CMFB injectors, with 40 uA of range, could not supply it. A copy of the extra current, half a side, is now mirrored back onto the outputs' node, so the common mode hardly moves. The free resonator in the resonator bench and the whole core reach their intended operating points at tt, ss_cold and ff_hot without nodesets.
