// ----------------------------------------------------------------------------
// onarx_sequencer_tb.sv: self-checking bench of the test-mode sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module onarx_sequencer_tb;

  // ---------------------------------------------------------------- settings
  parameter real CLOCK_NS   = 1000.0;
  parameter real LSB_A      = 16e-9;
  parameter real ZT_OHM     = 200e3;
  parameter real OFFSET_V   = 3e-3;
  parameter real SETTLE     = 1e-3;
  parameter int  MAX_CYCLES = 20000;

  // One pole stands in for the front end's closed-loop step response. Its
  // bandwidth at ss_cold is 1.85 MHz (row bandwidth, signoff run
  // signoff/onarx.toml). As a Butterworth pair its envelope decays as
  // exp(-t/122 ns) and reaches 0.1% in 0.88 us, as a lone pole of 128 ns
  // does. The bench takes 150 ns to leave margin over that figure.
  parameter real TAU_NS     = 150.0;

  // ---------------------------------------------------------------- device
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       ramp;
  logic [7:0] hold;
  wire        test_en;
  wire  [4:0] dac_code;
  wire        dac_sel;
  wire        sample;
  wire        done;

  onarx_sequencer dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (start),
      .ramp    (ramp),
      .hold    (hold),
      .test_en (test_en),
      .dac_code(dac_code),
      .dac_sel (dac_sel),
      .sample  (sample),
      .done    (done)
  );

  // ---------------------------------------------------------------- clock
  int  cycles = 0;
  real edge_time = 0.0;
  real reset_time = 0.0;

  always #(CLOCK_NS / 2) clk = ~clk;

  always @(posedge clk) begin
    edge_time = $realtime;
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("bench stopped early: %0d cycles run", cycles);
      $fatal(1, "cycle limit reached");
    end
  end

  always @(negedge rst_n) reset_time = $realtime;

  // ---------------------------------------------------------------- bookkeeping
  int    failures = 0;
  bit    checking = 1'b0;
  string case_name = "";
  int    case_failures;
  int    case_samples;
  int    case_unsettled;
  bit    expect_unsettled;

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (failures <= 20) $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
  endtask

  // ---------------------------------------------------------------- reference model
  // Output vector {test_en, dac_sel, dac_code, sample, done}, one entry a cycle
  // from the start edge to the cycle where done rises.
  localparam int TRIM_STEPS = 4;
  localparam int RAMP_STEPS = 32;

  int         trim_code[TRIM_STEPS] = '{4, 28, 4, 28};
  bit         trim_sel [TRIM_STEPS] = '{0, 0, 1, 1};
  logic [8:0] planned[$];
  logic [8:0] expected = 9'd0;
  logic       start_seen = 1'b0;

  function automatic logic [8:0] vector(input bit en, input bit sel, input int code,
                                        input bit strobe, input bit finished);
    vector = {en, sel, 5'(code), strobe, finished};
  endfunction

  task automatic plan(input logic with_ramp, input logic [7:0] hold_request);
    int length;
    length = (hold_request == 8'd0) ? 1 : int'(hold_request);
    for (int step = 0; step < TRIM_STEPS; step++)
      for (int cycle = 1; cycle <= length; cycle++)
        planned.push_back(vector(1, trim_sel[step], trim_code[step], cycle == length, 0));
    if (with_ramp)
      for (int code = 0; code < RAMP_STEPS; code++)
        for (int cycle = 1; cycle <= length; cycle++)
          planned.push_back(vector(1, 0, code, cycle == length, 0));
    planned.push_back(vector(0, 0, 0, 0, 1));
  endtask

  // Inputs are driven a quarter cycle after the edge, so the model samples
  // them here without a race against the device.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      planned.delete();
      expected   = 9'd0;
      start_seen = 1'b0;
    end else begin
      if (planned.size() > 0) expected = planned.pop_front();
      else if (start === 1'b1 && !start_seen) begin
        plan(ramp, hold);
        expected = planned.pop_front();
      end
      start_seen = (start === 1'b1);
    end
  end

  // ---------------------------------------------------------------- front end model
  // Vod for the code on the DAC inputs, settling as one pole from the level
  // it had when the code changed.
  real target = OFFSET_V;
  real from_level = OFFSET_V;
  real from_time = 0.0;
  real step_size = 0.0;
  real vod;

  function automatic real level_of(input logic en, input logic sel, input logic [4:0] code);
    real current;
    current = en ? real'(code) * LSB_A : 0.0;
    level_of = OFFSET_V + (sel ? -current : current) * ZT_OHM;
  endfunction

  function automatic real vod_at(input real at);
    vod_at = target + (from_level - target) * $exp(-(at - from_time) / TAU_NS);
  endfunction

  always @(test_en or dac_sel or dac_code) begin
    real next;
    if (^{test_en, dac_sel, dac_code} !== 1'bx) begin
      next = level_of(test_en, dac_sel, dac_code);
      if (next != target) begin
        from_level = vod_at($realtime);
        from_time  = $realtime;
        step_size  = next - target;
        target     = next;
      end
    end
  end

  // ---------------------------------------------------------------- checks
  // Outputs are compared in the middle of each cycle. Vod is read at the edge
  // that starts each sample cycle, as the tester does.
  always @(negedge clk) begin
    logic [8:0] seen;
    real error;
    if (checking) begin
      seen = {test_en, dac_sel, dac_code, sample, done};
      if (seen[8] !== expected[8]) fail($sformatf("test_en %b, expected %b", seen[8], expected[8]));
      if (seen[7] !== expected[7]) fail($sformatf("dac_sel %b, expected %b", seen[7], expected[7]));
      if (seen[6:2] !== expected[6:2])
        fail($sformatf("dac_code %0d, expected %0d", seen[6:2], expected[6:2]));
      if (seen[1] !== expected[1]) fail($sformatf("sample %b, expected %b", seen[1], expected[1]));
      if (seen[0] !== expected[0]) fail($sformatf("done %b, expected %b", seen[0], expected[0]));

      if (sample === 1'b1) begin
        case_samples++;
        vod   = vod_at(edge_time);
        error = vod - target;
        if (error < 0.0) error = -error;
        if (error > SETTLE * (step_size < 0.0 ? -step_size : step_size)) begin
          case_unsettled++;
          if (!expect_unsettled)
            fail($sformatf("Vod %.6f V at the sample edge, settling to %.6f V", vod, target));
        end
      end
    end
  end

  always @(test_en or dac_sel or dac_code or sample or done) begin
    if (checking && $realtime != edge_time && $realtime != reset_time)
      fail("output changed away from a clock edge or reset");
  end

  // ---------------------------------------------------------------- stimulus
  task automatic quarter_after_edge();
    @(posedge clk);
    #(CLOCK_NS / 4);
  endtask

  task automatic begin_case(input string name, input bit unsettled);
    case_name        = name;
    case_failures    = 0;
    case_samples     = 0;
    case_unsettled   = 0;
    expect_unsettled = unsettled;
  endtask

  task automatic end_case();
    if (expect_unsettled && (case_samples == 0 || case_unsettled != case_samples))
      fail($sformatf("settling check fired at %0d of %0d samples, expected at all",
                     case_unsettled, case_samples));
    $display("case %s: %0d failed checks, %0d samples, %0d unsettled", case_name,
             case_failures, case_samples, case_unsettled);
    expect_unsettled = 1'b0;
  endtask

  task automatic strobe_start(input logic with_ramp, input logic [7:0] hold_request);
    quarter_after_edge();
    ramp  = with_ramp;
    hold  = hold_request;
    start = 1'b1;
    quarter_after_edge();
    start = 1'b0;
  endtask

  // A device that never raises done fails the case instead of hanging the
  // bench, and is reset for the next case.
  task automatic wait_done(input int limit);
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("done not seen within %0d cycles", limit));
      apply_reset();
    end
    repeat (3) @(posedge clk);
  endtask

  task automatic apply_reset();
    #(CLOCK_NS / 8);
    rst_n = 1'b0;
    #(CLOCK_NS / 8);
    if ({test_en, dac_sel, dac_code, sample, done} !== 9'd0)
      fail($sformatf("outputs %b during reset, expected all 0",
                     {test_en, dac_sel, dac_code, sample, done}));
    quarter_after_edge();
    rst_n = 1'b1;
  endtask

  function automatic int length_of(input logic with_ramp, input int hold_request);
    length_of = (TRIM_STEPS + (with_ramp ? RAMP_STEPS : 0)) * (hold_request == 0 ? 1 : hold_request);
  endfunction

  task automatic run_sequence(input string name, input logic with_ramp,
                              input logic [7:0] hold_request, input bit unsettled);
    begin_case(name, unsettled);
    strobe_start(with_ramp, hold_request);
    wait_done(length_of(with_ramp, hold_request) + 10);
    end_case();
  endtask

  // ---------------------------------------------------------------- cases
  initial begin
    start = 1'b0;
    ramp  = 1'b0;
    hold  = 8'd0;
    #(CLOCK_NS / 4);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(CLOCK_NS / 4);
    rst_n = 1'b1;
    checking = 1'b1;

    run_sequence("trim_hold10", 1'b0, 8'd10, 1'b0);
    run_sequence("ramp_hold10", 1'b1, 8'd10, 1'b0);
    run_sequence("ramp_hold3", 1'b1, 8'd3, 1'b0);
    run_sequence("trim_hold255", 1'b0, 8'd255, 1'b0);

    // the hold and ramp pins change during the sequence and a second start
    // comes in the middle, then start stays high across the end
    begin_case("start_while_busy", 1'b0);
    strobe_start(1'b0, 8'd3);
    repeat (5) quarter_after_edge();
    ramp  = 1'b1;
    hold  = 8'd7;
    start = 1'b1;
    quarter_after_edge();
    start = 1'b0;
    repeat (3) quarter_after_edge();
    start = 1'b1;
    wait_done(length_of(1'b0, 3) + 10);
    repeat (5) quarter_after_edge();
    start = 1'b0;
    repeat (3) @(posedge clk);
    end_case();

    // a start right after done, with no reset between
    begin_case("back_to_back", 1'b0);
    strobe_start(1'b0, 8'd3);
    while (done !== 1'b1) @(posedge clk);
    strobe_start(1'b1, 8'd4);
    wait_done(length_of(1'b1, 4) + 10);
    end_case();

    // reset in the middle of a ramp, then a new start
    begin_case("reset_mid_ramp", 1'b0);
    strobe_start(1'b1, 8'd5);
    repeat (60) @(posedge clk);
    apply_reset();
    repeat (2) @(posedge clk);
    strobe_start(1'b0, 8'd10);
    wait_done(length_of(1'b0, 10) + 10);
    end_case();

    // Hold 1 strobes sample at each code change, and hold 0 is read as 1:
    // the settling check must fire at every sample.
    run_sequence("ramp_hold1_unsettled", 1'b1, 8'd1, 1'b1);
    run_sequence("trim_hold0_unsettled", 1'b0, 8'd0, 1'b1);

    checking = 1'b0;
    $display("cycles run: %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
