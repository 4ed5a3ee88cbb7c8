`timescale 1ns / 1ps

module sram16x16 (
`ifdef USE_POWER_PINS
  inout  wire         vdd,
  inout  wire         vss,
`endif
  input  logic        clk,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q
);

  // stage delays in ns, voltages in V, slope in V/ns
  real supply_v;
  real t_clk_phi2_ns;
  real t_phi2_wl_ns;
  real t_phi2_sae_ns;
  real slope_v_per_ns;
  real tau_ns;
  real offset_budget_v;
  real t_out_ns;

  logic [15:0] array [0:15];
  logic [3:0]  written_address;
  event        written;

  real split_v;
  real t_resolve_ns;
  real t_access_ns;
  logic resolves;

  // parameter file of one corner, a "name value" pair a line, "# " for comments
  initial begin : load
    reg [8*256-1:0] path;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name;
    real value;
    integer file, found;

    if (!$value$plusargs("sram_parameters=%s", path))
      $fatal(1, "sram16x16: no +sram_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "sram16x16: can't open %0s", path);

    found = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %f", name, value) == 2 && name != "#") begin
        found = found + 1;
        case (name)
          "supply_v":        supply_v = value;
          "t_clk_phi2_ns":   t_clk_phi2_ns = value;
          "t_phi2_wl_ns":    t_phi2_wl_ns = value;
          "t_phi2_sae_ns":   t_phi2_sae_ns = value;
          "slope_v_per_ns":  slope_v_per_ns = value;
          "tau_ns":          tau_ns = value;
          "offset_budget_v": offset_budget_v = value;
          "t_out_ns":        t_out_ns = value;
          default: $fatal(1, "sram16x16: unknown parameter %0s", name);
        endcase
      end
    end
    $fclose(file);
    if (found != 8)
      $fatal(1, "sram16x16: %0d of 8 parameters in %0s", found, path);

    // read path
    split_v = slope_v_per_ns * (t_phi2_sae_ns - t_phi2_wl_ns);
    resolves = split_v > offset_budget_v;
    if (resolves) begin
      t_resolve_ns = tau_ns * $ln(supply_v / 2.0 / (split_v - offset_budget_v));
      // a split beyond half the supply leaves nothing to regenerate
      if (t_resolve_ns < 0.0)
        t_resolve_ns = 0.0;
    end else
      t_resolve_ns = 0.0;
    t_access_ns = t_clk_phi2_ns + t_phi2_sae_ns + t_resolve_ns + t_out_ns;
  end

  // an access starts when the input latches close at the rising edge
  always @(posedge clk) begin : access
    logic [15:0] word;

    if ($isunknown(we) || $isunknown(a)) begin
      if (we !== 1'b0) begin
        if ($isunknown(a))
          for (int row = 0; row < 16; row++)
            array[row] = 'x;
        else
          array[a] = 'x;
        written_address = a;
        -> written;
      end
      q <= #(t_access_ns) 'x;
    end else if (we) begin
      array[a] = d;
      written_address = a;
      -> written;
    end else begin
      word = array[a];
      if (!resolves)
        word = 'x;
      q <= #(t_access_ns) word;
    end
  end

endmodule
