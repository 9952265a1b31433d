// PWM symbol decoder

module pwm_decoder (
    input  logic       BIT,
    input  logic       DCLK,
    input  logic       RST_N,
    output logic [7:0] DATA,
    output logic       VALID,
    output logic       ERR
);

    localparam logic [3:0] START = 4'b1011;

    typedef enum logic [1:0] {
        HUNT = 2'd0,
        TAKE = 2'd1,
        DONE = 2'd2
    } mode_t;

    // BIT reaches exactly one flop, with nothing in front of its D, so the DCLK delay only has to cover this
    // flop's setup. The rest of the decoder works one edge behind, on sample.
    logic sample;

    mode_t      mode;
    logic [2:0] history;
    logic [2:0] fill;
    logic [2:0] count;
    logic [7:0] shift;
    logic       parity;
    logic [7:0] held;

    logic start_seen;
    logic good;

    // Register BIT
    always_ff @(posedge DCLK or negedge RST_N) begin
        if (!RST_N) sample <= 1'b0;
        else        sample <= BIT;
    end

    // Match the start pattern on the last four bits taken since the hunt began
    assign start_seen = (fill == 3'd4) && ({history, sample} == START);

    // Hunt, take eight data bits, then judge the parity bit held in sample
    always_ff @(posedge DCLK or negedge RST_N) begin
        if (!RST_N) begin
            mode    <= HUNT;
            history <= '0;
            fill    <= '0;
            count   <= '0;
            shift   <= '0;
            parity  <= 1'b0;
        end else begin
            case (mode)
                HUNT: begin
                    history <= {history[1:0], sample};
                    if (start_seen) begin
                        mode   <= TAKE;
                        count  <= '0;
                        parity <= 1'b0;
                    end else if (fill != 3'd4) begin
                        fill <= fill + 3'd1;
                    end
                end
                TAKE: begin
                    shift  <= {shift[6:0], sample};
                    parity <= parity ^ sample;
                    count  <= count + 3'd1;
                    if (count == 3'd7) mode <= DONE;
                end
                DONE: begin
                    // The parity bit in sample is dropped, so the next hunt sees only bits after the frame
                    mode <= HUNT;
                    fill <= 3'd1;
                end
                default: mode <= HUNT;
            endcase
        end
    end

    // Keep the last byte whose parity was good
    always_ff @(posedge DCLK or negedge RST_N) begin
        if (!RST_N)    held <= '0;
        else if (good) held <= shift;
    end

    // Decode the outputs from registers, valid from the parity bit's edge until the next one. They can glitch
    // while they settle after DCLK rises, so a reader must sample them on DCLK, never on their own edges.
    assign good  = (mode == DONE) && (parity == sample);
    assign VALID = good;
    assign ERR   = (mode == DONE) && (parity != sample);
    assign DATA  = good ? shift : held;

endmodule
