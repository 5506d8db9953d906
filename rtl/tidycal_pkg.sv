`timescale 1ns/1ps
package tidycal_pkg;

    // register map
    localparam logic [3:0] ADDR_CONTROL = 4'd0;
    localparam logic [3:0] ADDR_WAKE    = 4'd1;
    localparam logic [3:0] ADDR_OFFSET  = 4'd2;
    localparam logic [3:0] ADDR_STATUS  = 4'd8;

    localparam logic [1:0] MODE_FULL   = 2'd0;
    localparam logic [1:0] MODE_OFFSET = 2'd1;
    localparam logic [1:0] MODE_FROM_K = 2'd2;

    // designed DAC weights in LSB/16, bit 0 first: whole numbers of half-LSB units
    localparam logic [14:0] W_DESIGN [12] = '{
        15'd16, 15'd24, 15'd48, 15'd88, 15'd160, 15'd288,
        15'd512, 15'd904, 15'd1616, 15'd2872, 15'd5112, 15'd9096
    };

    // guard of each trial, about half the bit's redundancy; bit 4's 1 LSB leaves no room for one
    localparam logic [11:0] GUARD [12] = '{
        12'h000, 12'h000, 12'h000, 12'h000, 12'h000, 12'h002,
        12'h004, 12'h00a, 12'h014, 12'h029, 12'h053, 12'h0a6
    };

    localparam logic [11:0] FIRST_TRIAL = 12'h800 | 12'h0a6;

    // DOUT = 29/32 (sum + offset) - C0, so its 1024 LSB span the DAC levels 0.0870 to 0.4180 V. The held
    // sample runs about 3.5% steeper than VIN, and the ends of the input range need room beyond that.
    localparam logic [15:0] C0 = 16'd1332;

    // offset capture samples code Z and converts it with bit 10 forced on
    localparam logic [11:0] CODE_Z        = 12'h488;
    localparam logic [11:0] FORCE_Z       = 12'hf00;
    localparam logic [11:0] FORCE_Z_VALUE = 12'h400;

    // weight measurement: base bits U, forced bits, half redundancy in LSB/16
    localparam logic [11:0] BASE_U [12] = '{
        12'h000, 12'h000, 12'h000, 12'h000, 12'h000, 12'h000,
        12'h000, 12'h400, 12'h400, 12'h400, 12'h800, 12'h000
    };
    localparam logic [11:0] FORCE_ABOVE [12] = '{
        12'hfff, 12'hffe, 12'hffc, 12'hff8, 12'hff0, 12'hfe0,
        12'hfc0, 12'hf80, 12'hf00, 12'he00, 12'hc00, 12'h800
    };
    localparam logic [15:0] HALF_REDUNDANCY [12] = '{
        16'd0, 16'd0, 16'd0, 16'd0, 16'd0, 16'd0,
        16'd0, 16'd116, 16'd212, 16'd392, 16'd708, 16'd1272
    };

    // Steps of L between repeats, 1.125 LSB apart about the centre, so the residues of a cycle use
    // different lower bits and their mismatch against the designed values averages out
    localparam logic signed [15:0] DITHER [8] = '{
        -16'sd63, -16'sd45, -16'sd27, -16'sd9, 16'sd9, 16'sd27, 16'sd45, 16'sd63
    };

    localparam logic [7:0] BOOST_CYCLES = 8'd6;

endpackage
