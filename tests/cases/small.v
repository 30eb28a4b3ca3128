// Small mapping design
module small_logic (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire select,
    input  wire enable,
    output wire both,
    output wire either,
    output wire differ,
    output wire chosen,
    output wire bus
);
    assign both = a & b;
    assign either = a | b;
    assign differ = a ^ c;
    assign chosen = select ? c : b;

    // Drive the shared line only while enable is asserted
    assign bus = enable ? differ : 1'bz;
endmodule
