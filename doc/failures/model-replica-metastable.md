# Free replica cells gave the array a false retention current

The model bench takes the array's retention current from a DC sweep of the footed ground, with the high node of each of the 256 cells tied to vdda. Its first run at tt printed 3.24 uA for the array at a settled ground of 0.299 V, and the same deck at 30 C gave 4.5 nA. At 26, 27 and 28 C the solution drew about 17.5 uA, while 27.01 C gave nA again, so the sweep was landing on one of two DC solutions.

The 16 cells of the replica row have no bitline contacts, and nothing held their state. In the bad solution they sat at their metastable point with both inverters conducting. The bench now ties the high node of every replica cell to vdda as well, and the array then draws 4.97 nA at a settled ground of 0.084 V at tt. The read-path and capacitance decks set the replica cells with .ic for the same reason.
