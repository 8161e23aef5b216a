Noise bench operating point failed
==================================

The noise bench puts DC blocks between the LO balun and the LO pins, so that a
bench current can hold one switch pair on. The balun's secondary was then
left with no DC path to ground, and the operating point failed at every
corner.

Each side of the secondary now has 1 Mohm to ground.
