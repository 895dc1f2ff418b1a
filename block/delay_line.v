// EN_TOP is tied to EN in every slice, because the bus is one net and the router must route it

module delay_line #(
    parameter N = 16
) (
    input          START,
    input          EN,
    output [N-1:0] T,
    inout          VPWR,
    inout          VGND
);

    wire lead_n;
    wire lead;
    wire trail_n;
    wire trail;
    wire load;

    tap         lead_tap  ();
    dly_nand2_1 lead_nand (.A(START), .EN(EN), .EN_TOP(EN), .Y(lead_n));
    dly_inv_4   lead_inv  (.A(lead_n), .Y(lead));

    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : slice
            wire n;
            tap u_tap ();
            if (i == 0) begin : first
                dly_nand2_1 u_nand (.A(lead), .EN(EN), .EN_TOP(EN), .Y(n));
            end else begin : next
                dly_nand2_1 u_nand (.A(T[i-1]), .EN(EN), .EN_TOP(EN), .Y(n));
            end
            dly_inv_4 u_inv (.A(n), .Y(T[i]));
        end
    endgenerate

    tap         trail_tap  ();
    dly_nand2_1 trail_nand (.A(T[N-1]), .EN(EN), .EN_TOP(EN), .Y(trail_n));
    dly_inv_4   trail_inv  (.A(trail_n), .Y(trail));
    inv_1       trail_load (.A(trail), .Y(load));

endmodule
