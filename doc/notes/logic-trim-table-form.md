# Form of the trim table in the logic's package

The pump trim table was first written as an unpacked array parameter, `localparam logic [3:0] TRIM_RESET [16]`.
Icarus stops on it ("sorry: unpacked array parameters are not supported yet"), and also rejects a packed
`[15:0][3:0]` parameter, so the logic and its Icarus reset test could not have used it.

The table is now one 64-bit vector, `localparam logic [63:0] TRIM_RESET`, written as a concatenation with band 15
first, so band k sits in bits 4k+3 to 4k and the logic reads it as `TRIM_RESET[4*band +: 4]`. Icarus (`-g2012`)
compiles it and returns the expected nibble, and Verilator's lint reports only that the parameter is unused.
The generator and the model's parser use the same form, with tests on both orders of the literal list.
