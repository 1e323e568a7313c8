# Line buffer

The line buffer is an 8T SRAM of 16 words by 8 bits at 1.2 V below the strip,
one word for each column. Its 8T bitcell is drawn and signed off in the line
buffer configuration, with its own note. The array and its periphery are not
drawn yet. The pattern test they will be signed off with follows the rules
below.

## Pattern test

- The short form writes word i with the byte {i, ~i} (address in the high
  nibble, its complement in the low one), writes all 16 words before any read,
  then reads all 16. It repeats with the inverse data. This takes 64 cycles.
  A checkerboard gives every even word the same data, so a decoder that
  ignores address bits A1 to A3 would pass it with 2 words instead of 16, and
  reading each word straight after its write would never see a later write
  that corrupts it.
- Two words are read twice more for read disturb.
- The short form also runs at the supply-end crossings (1.08 V and cold, and
  1.32 V and hot), not only the static hold margin, because the crossings are
  there to find read and write failures in the 10 ns cycle.
