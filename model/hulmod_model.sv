`timescale 1ns / 1ps

// One loop update per master cycle, on the CLK rise. The comparators decide from the states held
// since the last PH2F and from the input of this cycle, then the bank of this cycle and the DAC
// charge go into the first integrator, and the second and third integrators take the previous
// outputs of the stage before them.
module hulmod_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ph1s,
    input  real        vin,
    output logic [6:0] therm
);

  localparam int LEVELS = 7;
  localparam int POSITIONS = 4;

  // loop, from the block benches
  real full_scale = 0.6;
  real bank_fraction[POSITIONS] = '{1.0, 1.0, 1.0, 1.0};
  real dac_fraction[POSITIONS] = '{1.0, 1.0, 1.0, 1.0};
  real step_offset[POSITIONS] = '{0.0, 0.0, 0.0, 0.0};
  real leak1 = 0.0;
  real cubic = 0.0;
  real memory = 0.0;
  real c2 = 0.5;
  real c3 = 0.25;
  real leak2 = 0.0;
  real leak3 = 0.0;
  real y1_weight = 1.0;

  // summers and quantizer
  real a1 = 0.8004;
  real a2 = 0.5804;
  real a3 = 0.3624;
  real lsb = 0.6 * 2.0 / 7.0;
  real trip_error[LEVELS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real comp_sigma = 0.0;
  real unresolved_band = 0.0;

  // sampler
  real k2 = 0.0;
  real k3 = 0.0;

  // noise, rms per sample, each source its own seeded sequence
  real noise_kt_bank = 0.0;
  real noise_kt_dac = 0.0;
  real noise_ota1 = 0.0;
  real noise_flicker = 0.0;
  real noise_int2 = 0.0;
  real noise_int3 = 0.0;
  int  noise_on = 6'b111111;

  // matching
  real unit_sigma = 0.0;
  real bank_sigma = 0.0;
  int  mismatch_seed = 0;

  real unit_error[LEVELS];
  real bank_error[POSITIONS];
  real comp_offset[LEVELS];

  real y1, y2, y3;
  real w, u, d, d_previous;
  int  code;
  int  position;

  int seed_kt_bank = 11;
  int seed_kt_dac = 12;
  int seed_ota1 = 13;
  int seed_flicker = 14;
  int seed_int2 = 15;
  int seed_int3 = 16;
  int seed_comp = 21;

  // unit normal draw; $dist_normal returns whole numbers, so it is asked for a sigma of one million
`define HULMOD_NORMAL(seed) ($itor($dist_normal(seed, 0, 1000000)) * 1.0e-6)
`define HULMOD_SOURCE(seed, rms, index) (noise_on[index] ? `HULMOD_NORMAL(seed) * (rms) : 0.0)

  task automatic read_parameters(input string path);
    int handle;
    int count;
    logic [8*40-1:0] name;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: no parameter file %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2) begin
        if (!$feof(handle)) $fatal(1, "model: unreadable line in %s", path);
      end else begin
        set_parameter(name, value);
      end
    end
    $fclose(handle);
  endtask

  task automatic set_parameter(input logic [8*40-1:0] name, input real value);
    int index;
    if ($sscanf(name, "bank_fraction_%d", index) == 1 && index >= 0 && index < POSITIONS)
      bank_fraction[index] = value;
    else if ($sscanf(name, "dac_fraction_%d", index) == 1 && index >= 0 && index < POSITIONS)
      dac_fraction[index] = value;
    else if ($sscanf(name, "step_offset_%d", index) == 1 && index >= 0 && index < POSITIONS)
      step_offset[index] = value;
    else if ($sscanf(name, "trip_error_%d", index) == 1 && index >= 0 && index < LEVELS)
      trip_error[index] = value;
    else case (name)
      "full_scale": full_scale = value;
      "leak1": leak1 = value;
      "cubic": cubic = value;
      "memory": memory = value;
      "c2": c2 = value;
      "c3": c3 = value;
      "leak2": leak2 = value;
      "leak3": leak3 = value;
      "y1_weight": y1_weight = value;
      "a1": a1 = value;
      "a2": a2 = value;
      "a3": a3 = value;
      "lsb": lsb = value;
      "comp_sigma": comp_sigma = value;
      "unresolved_band": unresolved_band = value;
      "k2": k2 = value;
      "k3": k3 = value;
      "noise_kt_bank": noise_kt_bank = value;
      "noise_kt_dac": noise_kt_dac = value;
      "noise_ota1": noise_ota1 = value;
      "noise_flicker": noise_flicker = value;
      "noise_int2": noise_int2 = value;
      "noise_int3": noise_int3 = value;
      "noise_on": noise_on = int'(value);
      "unit_sigma": unit_sigma = value;
      "bank_sigma": bank_sigma = value;
      "mismatch_seed": mismatch_seed = int'(value);
      default: $fatal(1, "model: unknown parameter %0s", name);
    endcase
  endtask

  // fixed-seed draws, made once after the parameters are read
  task automatic draw_static();
    int seed;
    seed = seed_comp;
    for (int k = 0; k < LEVELS; k++) comp_offset[k] = `HULMOD_NORMAL(seed) * comp_sigma;
    seed = mismatch_seed;
    for (int k = 0; k < LEVELS; k++) unit_error[k] = mismatch_seed > 0 ? `HULMOD_NORMAL(seed) * unit_sigma : 0.0;
    for (int k = 0; k < POSITIONS; k++) bank_error[k] = mismatch_seed > 0 ? `HULMOD_NORMAL(seed) * bank_sigma : 0.0;
  endtask

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    draw_static();
    y1 = 0.0;
    y2 = 0.0;
    y3 = 0.0;
    d_previous = 0.0;
    position = 0;
    therm = '0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y1 = 0.0;
      y2 = 0.0;
      y3 = 0.0;
      d_previous = 0.0;
      position = 0;
      therm <= '0;
    end else begin
      logic [6:0] decision;
      real sampled, next1, next2, next3;

      position = ph1s ? 0 : (position + 1) % POSITIONS;

      // sampler with its distortion and the noise referred to the input
      sampled = vin + k2 * vin * vin + k3 * vin * vin * vin;
      sampled = sampled + `HULMOD_SOURCE(seed_kt_bank, noise_kt_bank, 0) + `HULMOD_SOURCE(seed_kt_dac, noise_kt_dac, 1)
              + `HULMOD_SOURCE(seed_ota1, noise_ota1, 2) + `HULMOD_SOURCE(seed_flicker, noise_flicker, 3);
      sampled = sampled * (1.0 + bank_error[position]);

      // summers and flash
      w = vin + a1 * y1_weight * y1 + a2 * y2 + a3 * y3;
      for (int k = 0; k < LEVELS; k++) begin
        real threshold;
        threshold = (k - 3) * lsb + trip_error[k] + comp_offset[k];
        if (w - threshold > unresolved_band || threshold - w > unresolved_band) decision[k] = w > threshold;
        else decision[k] = therm[k];
      end
      therm <= decision;

      // dac, one unit per comparator
      code = 0;
      d = 0.0;
      for (int k = 0; k < LEVELS; k++) begin
        code += decision[k];
        d += (decision[k] ? 1.0 : -1.0) * (1.0 + unit_error[k]);
      end
      d = d * full_scale / LEVELS;

      // integrators on PH2F
      next1 = y1 * (1.0 - leak1) + bank_fraction[position] * sampled - dac_fraction[position] * d
            + step_offset[position] + cubic * (sampled - d) * (sampled - d) * (sampled - d)
            + memory * d_previous;
      next2 = y2 * (1.0 - leak2) + c2 * y1 + `HULMOD_SOURCE(seed_int2, noise_int2, 4);
      next3 = y3 * (1.0 - leak3) + c3 * y2 + `HULMOD_SOURCE(seed_int3, noise_int3, 5);
      y1 = next1;
      y2 = next2;
      y3 = next3;
      d_previous = d;
      u = sampled;
    end
  end

endmodule
