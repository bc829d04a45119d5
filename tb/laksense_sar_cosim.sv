// ------------------------------------------------------------------------------
// laksense_sar_cosim.sv : one-vector wrapper of the SAR for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module laksense_sar_cosim (
    input  logic [4:0]  pins,
    output logic [11:0] drives
);

    // pins   = {clk, en, sel[1], sel[0], cmp}
    // d_cosim hands an input over only at its first change, so an input that
    // is still unknown is taken as low, as the pins are at power-up. EN is
    // also unknown for the first picosecond, so its fall to low resets the
    // logic at power-up as a low EN does on silicon.
    logic [4:0] known;
    logic       powering = 1'b1;
    logic       enable;

    initial #0.001 powering = 1'b0;

    assign enable = powering ? 1'bx : known[3];

    always_comb
        for (int bit_index = 0; bit_index < 5; bit_index++)
            known[bit_index] = (pins[bit_index] === 1'b1);

    // drives = {code[5:0], rst_req, drv_req, sel_req[1:0], strobe, done}
    laksense_sar sar (
        .clk     (known[4]),
        .en      (enable),
        .sel     (known[2:1]),
        .cmp     (known[0]),
        .code    (drives[11:6]),
        .rst_req (drives[5]),
        .drv_req (drives[4]),
        .sel_req (drives[3:2]),
        .strobe  (drives[1]),
        .done    (drives[0])
    );

endmodule
