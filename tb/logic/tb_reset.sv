// Reset test of rcc_ctrl
`timescale 1ps/1fs

module tb_reset;

  logic       REF = 1'b0;
  logic       rst_n = 1'bx;
  logic       reg_we = 1'bx;
  logic [3:0] reg_addr = 4'bx;
  logic [7:0] reg_wdata = 8'bx;
  logic       DIVCLK = 1'bx, CMP_HI = 1'bx, CMP_LO = 1'bx, LD_NEAR = 1'bx, LD_FAR = 1'bx, REF_SELD = 1'bx;
  wire [7:0]  reg_rdata;
  wire [5:0]  BAND;
  wire [2:0]  NHALF;
  wire [3:0]  IPC, IIC, TRIM;
  wire        LOOP_EN, PRESET, DIV_RUN, DC_EN, DC_FUP, DC_FDN, DC_FINE;
  wire [1:0]  OUTSEL;
  wire        SEL_REF, OUT_EN, PD, locked;

  always #10000 REF = ~REF;

  rcc_ctrl ctrl (.*);

  localparam int OUTPUTS = 20;
  bit     unknown [OUTPUTS];
  string  names [OUTPUTS] = '{"reg_rdata", "BAND", "NHALF", "IPC", "IIC", "TRIM", "LOOP_EN", "PRESET", "DIV_RUN",
                              "DC_EN", "DC_FUP", "DC_FDN", "DC_FINE", "OUTSEL", "SEL_REF", "OUT_EN", "PD",
                              "locked", "reserved", "reserved"};
  integer unknowns = 0;

  // flag any output bit at X or Z
  task automatic sample(input string phase, input bit with_read);
    logic [19:0] bad;
    bad = {with_read && $isunknown(reg_rdata), $isunknown(BAND), $isunknown(NHALF), $isunknown(IPC),
           $isunknown(IIC), $isunknown(TRIM), $isunknown(LOOP_EN), $isunknown(PRESET), $isunknown(DIV_RUN),
           $isunknown(DC_EN), $isunknown(DC_FUP), $isunknown(DC_FDN), $isunknown(DC_FINE),
           $isunknown(OUTSEL), $isunknown(SEL_REF), $isunknown(OUT_EN), $isunknown(PD), $isunknown(locked),
           2'b00};
    for (int i = 0; i < OUTPUTS; i++)
      if (bad[OUTPUTS - 1 - i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        unknowns++;
        $display("FAIL reset_%s: %s unknown", names[i], phase);
      end
  endtask

  initial begin
    $display("CASE reset");

    // assert reset with every input unknown
    #100 rst_n = 1'b0;
    #1000;
    sample("at reset with inputs unknown", 1'b0);
    repeat (3) @(posedge REF);
    #1000;
    sample("in reset with inputs unknown", 1'b0);

    // every address read back while in reset
    reg_addr = 4'h0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #100;
      sample($sformatf("reading address %0d in reset", address), 1'b1);
    end

    // release reset with quiet inputs and run
    {reg_we, reg_addr, reg_wdata} = '0;
    {DIVCLK, CMP_HI, CMP_LO, LD_NEAR, LD_FAR, REF_SELD} = '0;
    @(negedge REF) rst_n = 1'b1;
    repeat (200) begin
      @(negedge REF);
      sample("after reset", 1'b1);
    end
    if (unknowns == 0) $display("PASS reset_outputs: every output known in and after reset");
    $display("RESET unknowns %0d", unknowns);
    $display("END reset failures %0d", unknowns);
    $finish;
  end

endmodule
