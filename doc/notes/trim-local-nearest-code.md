# Trim search stood on a local nearest code

The trim search stood on the code nearest 10 uA once both of its neighbours had been measured. That is the nearest of all codes only while the current rises with the code by about one nominal step. On a part whose trim bits 2 and 3 are swapped, with 9.9 uA untrimmed, the search measured codes 8, 10, 11, 12 and 13 and stood at code 11 with 9.801 uA, while code 4 gives 9.999 uA. The measured step from code 11 to 12 was five nominal steps, and nothing looked at it (finding R19 of the design review). The command line also asked for codes 7 and 9 after code 8, where the trim bench went to the first candidate of the nominal law, so the two did not run the same search.

The fix puts the whole search in scora.trim.choose, which both the command line and the trim bench call. From one code it asks for the first candidate of the nominal law. It measures every step between neighbouring codes in nominal steps of 0.02 of the untrimmed current, and a step that falls or lies outside 0.5 to 2 nominal steps makes it ask for every code and stand on the nearest of all 16. The swapped part is then measured at codes 8, 12, 11 and 13 and at the remaining twelve, and stands at code 4. The tests hold this for the command line and for the trim bench on the stand-in part.

A part whose current falls with the code, which the search took before, now costs all 16 runs in the trim bench.
