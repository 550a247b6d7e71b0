module apb_registers (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        manual_code,
  output logic        restart_toggle,
  output logic [3:0]  ratio,
  output logic        ratio_toggle,
  output logic [3:0]  trim,
  output logic [2:0]  gain,
  output logic        freeze,
  output logic [11:0] code,
  output logic        clear_toggle,

  input  logic [2:0]  state,
  input  logic [11:0] live_code,
  input  logic        locked,
  input  logic        lost_lock,
  input  logic        cal_fail,
  input  logic        bias_timeout
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] RATIO  = 8'h04;
  localparam logic [7:0] TRIM   = 8'h08;
  localparam logic [7:0] TRACK  = 8'h0C;
  localparam logic [7:0] CODE   = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [7:0] ID     = 8'h18;

  localparam logic [31:0] ID_VALUE = 32'h524D_0100;

  logic access;
  logic known_address;
  logic ratio_valid;
  logic write;

  assign access = psel && penable;
  assign known_address = paddr[1:0] == 2'b00 && paddr <= ID;
  assign ratio_valid = pwdata >= 32'd5 && pwdata <= 32'd9;

  // no wait states
  assign pready = 1'b1;
  assign pslverr = access && (!known_address || (pwrite && paddr == RATIO && !ratio_valid));
  assign write = access && pwrite && !pslverr;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      manual_code    <= 1'b0;
      restart_toggle <= 1'b0;
      ratio          <= 4'd8;
      ratio_toggle   <= 1'b0;
      trim           <= 4'b1000;
      gain           <= 3'd0;
      freeze         <= 1'b0;
      code           <= 12'd0;
      clear_toggle   <= 1'b0;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          enable      <= pwdata[0];
          manual_code <= pwdata[2];
          if (pwdata[1])
            restart_toggle <= ~restart_toggle;
        end
        RATIO: begin
          ratio        <= pwdata[3:0];
          ratio_toggle <= ~ratio_toggle;
        end
        TRIM:  trim <= pwdata[3:0];
        TRACK: begin
          gain   <= pwdata[2:0];
          freeze <= pwdata[4];
        end
        CODE:  code <= pwdata[11:0];
        STATUS: begin
          if (pwdata[4])
            clear_toggle <= ~clear_toggle;
        end
        default: ;
      endcase
    end
  end

  always_comb begin
    case (paddr)
      CTRL:    prdata = {29'd0, manual_code, 1'b0, enable};
      RATIO:   prdata = {28'd0, ratio};
      TRIM:    prdata = {28'd0, trim};
      TRACK:   prdata = {27'd0, freeze, 1'b0, gain};
      CODE:    prdata = {20'd0, live_code};
      STATUS:  prdata = {25'd0, bias_timeout, cal_fail, lost_lock, locked, state};
      ID:      prdata = ID_VALUE;
      default: prdata = 32'd0;
    endcase
  end

endmodule
