`timescale 1ns / 1fs

module model_checks_tb;

  import model_parameters::*;

  logic        ref_clk = 0;
  real         vdd = 0.0;
  logic        en = 0;
  logic [3:0]  trim = 4'b1000;
  logic        inj_en = 0;
  logic [3:0]  ratio = 4'd8;
  logic        load = 0;
  logic [62:0] therm_n = '1;
  logic [5:0]  bin_n = '1;
  logic        clk_out0;
  logic        div;
  logic        early;
  logic        crossing;
  logic        bg_ready;
  logic        reg_ready;

  ring_multiplier_model model (.*);

  always #10 ref_clk = ~ref_clk;

  task automatic set_code(input int code);
    for (int k = 0; k < 63; k++)
      therm_n[k] = k >= code / 64;
    bin_n = ~6'(code);
  endtask

  task automatic reload();
    @(negedge ref_clk);
    load = 1;
    @(negedge ref_clk);
    @(negedge ref_clk);
    load = 0;
  endtask

  initial begin
    string name;
    int waited = 0;
    if (!$value$plusargs("case=%s", name))
      fail("no +case given");
    set_code(2048);
    #100;
    vdd = 1.2;
    #100;
    en = 1;

    // violations before the bias is up
    case (name)
      "dac_before_ready": begin
        #500;
        set_code(1024);
      end
      "load_before_ready": begin
        #500;
        reload();
      end
      "ratio_range": begin
        #500;
        ratio = 4'd4;
      end
      default: ;
    endcase

    // the rail ready and the dac's bias settled
    while (!reg_ready || model.idac.bias < 1.0) begin
      @(posedge ref_clk);
      waited++;
      if (waited > 2000)
        fail("bias not settled");
    end
    repeat (4) @(posedge ref_clk);

    // a legal search step, then the case
    reload();
    set_code(1606);
    repeat (40) @(posedge ref_clk);
    case (name)
      "clean": begin
        inj_en = 1;
        repeat (8) @(posedge ref_clk);
        reload();
        repeat (4) @(posedge ref_clk);
        set_code(1607);
        repeat (40) @(posedge ref_clk);
      end
      "bad_thermometer": begin
        set_code(1606);
        therm_n[10] = 1;
      end
      "search_with_injection": begin
        inj_en = 1;
        reload();
        repeat (20) @(posedge ref_clk);
        reload();
      end
      // the decoder cannot give a code above 4095 from legal lines, so the check's input is forced
      "code_range": begin
        force model.code = 4096;
        set_code(1607);
      end
      "current_range":
        set_code(4095);
      default: ;
    endcase
    repeat (4) @(posedge ref_clk);
    $display("result = ok");
    $finish;
  end

endmodule
