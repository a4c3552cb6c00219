`timescale 1ns / 1ps

// the default parameters give the ideal loop; +abbdsm_params=FILE reads a corner's parameters,
// one "name value" pair a line. Every voltage of the loop is differential (p minus n).
module abbdsm_fd_model #(
    parameter real A1 = 0.25,
    parameter real A2 = 0.25,
    parameter real B2 = 0.125,
    parameter real VREFP = 1.4,
    parameter real VREFN = 0.4,
    parameter real T_DECIDE_NS = 10.0
) (
    input logic clk,
    input logic en,
    input logic chop,
    input real vid,
    output logic bs
);

    localparam int POINTS = 256;

    // loop coefficients, per side
    real a1 = A1, a2 = A2, b2 = B2;
    real vrefp = VREFP, vrefn = VREFN;
    real t_decide_ns = T_DECIDE_NS;

    // parasitic capacitance over ci, of the summing node and of the sampling plate, per side
    real sum1 = 0.0, plate1 = 0.0, sum2 = 0.0, plate2 = 0.0;

    // differential virtual-ground error against differential output, uniform grid over the swing
    int curve1_points = 0, curve2_points = 0;
    real curve1_low = 0.0, curve1_step = 1.0, curve2_low = 0.0, curve2_step = 1.0;
    real curve1[POINTS], curve2[POINTS];

    // settling error left at the end of p2, as a share of the step
    real settle1 = 0.0, settle2 = 0.0;

    // comparator trip point and hysteresis on y2d, in volts
    real trip = 0.0, hysteresis = 0.0;

    // op-amp 1 offset, as a virtual-ground error, which the chopper's sign multiplies
    real offset1 = 0.0;

    // noise, volts rms a sample: kT/C of both sides over both phases, op-amp 1 white floor in
    // the band and folded, and the drive of op-amp 1's low-frequency noise, a first-order
    // low-pass sequence with pole flicker_pole, which the chopper's sign multiplies as well
    real sigma_ktc = 0.0, sigma_band = 0.0, sigma_fold = 0.0, sigma_flicker = 0.0, flicker_pole = 0.0;
    int seed_ktc = 1, seed_band = 2, seed_fold = 3, seed_flicker = 4;

    // +abbdsm_noise=FILE writes the white noise added to each sample and op-amp 1's chopped
    // error, two columns a line
    int noise_handle = 0;

    // state
    real y1 = 0.0, y2 = 0.0, flicker = 0.0;
    real sampled_vid = 0.0, sampled_y1 = 0.0;
    real sign = 1.0;
    logic d = 1'b0;
    logic run1 = 1'b0, run2 = 1'b0, run3 = 1'b0, run4 = 1'b0, run5 = 1'b0;
    logic released;

    assign released = run4;

    // parameter file
    initial begin
        string path, name;
        real value;
        int handle, count;
        if ($value$plusargs("abbdsm_params=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) $fatal(1, "abbdsm_fd_model: cannot open %s", path);
            while (!$feof(handle)) begin
                count = $fscanf(handle, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "abbdsm_fd_model: unreadable line in %s", path);
                set_parameter(name, value);
            end
            $fclose(handle);
            if (curve1_points == 1 || curve2_points == 1)
                $fatal(1, "abbdsm_fd_model: a transfer curve needs two points or none");
            if (flicker_pole < 0.0 || flicker_pole >= 1.0)
                $fatal(1, "abbdsm_fd_model: flicker_pole must lie in [0, 1)");
        end
        if ($value$plusargs("abbdsm_noise=%s", path)) begin
            noise_handle = $fopen(path, "w");
            if (noise_handle == 0) $fatal(1, "abbdsm_fd_model: cannot write %s", path);
        end
    end

    task automatic set_parameter(input string name, input real value);
        int index;
        string number;
        if (name == "a1") a1 = value;
        else if (name == "a2") a2 = value;
        else if (name == "b2") b2 = value;
        else if (name == "vrefp") vrefp = value;
        else if (name == "vrefn") vrefn = value;
        else if (name == "t_decide_ns") t_decide_ns = value;
        else if (name == "sum1") sum1 = value;
        else if (name == "plate1") plate1 = value;
        else if (name == "sum2") sum2 = value;
        else if (name == "plate2") plate2 = value;
        else if (name == "curve1_low") curve1_low = value;
        else if (name == "curve1_step") curve1_step = value;
        else if (name == "curve2_low") curve2_low = value;
        else if (name == "curve2_step") curve2_step = value;
        else if (name == "settle1") settle1 = value;
        else if (name == "settle2") settle2 = value;
        else if (name == "trip") trip = value;
        else if (name == "hysteresis") hysteresis = value;
        else if (name == "offset1") offset1 = value;
        else if (name == "sigma_ktc") sigma_ktc = value;
        else if (name == "sigma_band") sigma_band = value;
        else if (name == "sigma_fold") sigma_fold = value;
        else if (name == "sigma_flicker") sigma_flicker = value;
        else if (name == "flicker_pole") flicker_pole = value;
        else if (name == "seed") begin
            seed_ktc = 4 * $rtoi(value) + 1;
            seed_band = 4 * $rtoi(value) + 2;
            seed_fold = 4 * $rtoi(value) + 3;
            seed_flicker = 4 * $rtoi(value) + 4;
        end
        else if (name.substr(0, 5) == "curve1" || name.substr(0, 5) == "curve2") begin
            number = name.substr(7, name.len() - 1);
            index = number.atoi();
            if (name.substr(6, 6) != "_" || index < 0 || index >= POINTS)
                $fatal(1, "abbdsm_fd_model: bad curve point %s", name);
            if (name.substr(0, 5) == "curve1") begin
                curve1[index] = value;
                if (index + 1 > curve1_points) curve1_points = index + 1;
            end else begin
                curve2[index] = value;
                if (index + 1 > curve2_points) curve2_points = index + 1;
            end
        end
        else $fatal(1, "abbdsm_fd_model: unknown parameter %s", name);
    endtask

    // virtual-ground error at an output level, interpolated; zero with no curve (infinite gain)
    function automatic real error_at(input int which, input real y);
        real position, share;
        int index, points;
        points = which == 1 ? curve1_points : curve2_points;
        if (points == 0) return 0.0;
        position = which == 1 ? (y - curve1_low) / curve1_step : (y - curve2_low) / curve2_step;
        index = $rtoi($floor(position));
        if (index < 0) index = 0;
        if (index > points - 2) index = points - 2;
        share = position - index;
        return which == 1 ? curve1[index] + share * (curve1[index + 1] - curve1[index])
                          : curve2[index] + share * (curve2[index + 1] - curve2[index]);
    endfunction

    // the left side at grid point index
    function automatic real grid_left_side(input int which, input int index, input real load);
        return which == 1 ? curve1_low + index * curve1_step + (1.0 + load) * curve1[index]
                          : curve2_low + index * curve2_step + (1.0 + load) * curve2[index];
    endfunction

    // charge on the summing nodes, their plates and ci across p2, with the virtual ground off by
    // e(y) + k, where k is an error that does not depend on y (op-amp 1's chopped offset and
    // low-frequency noise), k_old before the chopper's change and k_new after it:
    //   y_new + (1 + gain + sum + plate) (e(y_new) + k_new) = y_old + (1 + sum) (e(y_old) + k_old) + charge
    // solved as in the single-ended model, by bisection on the curve's grid
    function automatic real integrate(input int which, input real y_old, input real gain, input real charge,
                                      input real k_old, input real k_new);
        real sum, plate, load, target, low, step, left_low, left_high;
        int first, last, middle, points;
        sum = which == 1 ? sum1 : sum2;
        plate = which == 1 ? plate1 : plate2;
        load = gain + sum + plate;
        target = y_old + (1.0 + sum) * (error_at(which, y_old) + k_old) + charge - (1.0 + load) * k_new;
        points = which == 1 ? curve1_points : curve2_points;
        if (points == 0) return target;
        low = which == 1 ? curve1_low : curve2_low;
        step = which == 1 ? curve1_step : curve2_step;
        first = 0;
        last = points - 1;
        if (grid_left_side(which, first, load) >= target) return low;
        if (grid_left_side(which, last, load) <= target) return low + last * step;
        while (last - first > 1) begin
            middle = (first + last) / 2;
            if (grid_left_side(which, middle, load) < target) first = middle;
            else last = middle;
        end
        left_low = grid_left_side(which, first, load);
        left_high = grid_left_side(which, last, load);
        return low + step * (first + (target - left_low) / (left_high - left_low));
    endfunction

    function real gaussian(input int which);
        case (which)
            0: return $dist_normal(seed_ktc, 0, 1000000) / 1.0e6;
            1: return $dist_normal(seed_band, 0, 1000000) / 1.0e6;
            2: return $dist_normal(seed_fold, 0, 1000000) / 1.0e6;
            default: return $dist_normal(seed_flicker, 0, 1000000) / 1.0e6;
        endcase
    endfunction

    // wake, as the phase generator: latch a follows en while clk is low, b while clk is high,
    // c while clk is low, d while clk is high; p1 starts at the clk rise where d opens, and
    // the comparator is released in the first p2
    always @(negedge en) begin
        run1 <= 1'b0;
        run2 <= 1'b0;
        run3 <= 1'b0;
        run4 <= 1'b0;
        run5 <= 1'b0;
        d <= 1'b0;
        bs <= 1'b0;
        y1 <= 0.0;
        y2 <= 0.0;
        sign <= 1.0;
    end

    always @(posedge en) if (!clk) run1 <= 1'b1;

    initial bs = 1'b0;

    // p1: the comparator decides on y2d, integrator 1 samples vid and integrator 2 samples y1d
    always @(posedge clk) if (en) begin
        logic decision;
        run2 <= run1;
        run4 <= run3;
        if (run3) begin
            if (run5)
                decision = y2 > trip + (d ? -0.5 * hysteresis : 0.5 * hysteresis);
            else
                decision = 1'b0;
            d <= decision;
            bs <= #(t_decide_ns) decision;
        end
    end

    // after p1 falls the chopper changes state, then in p2 both integrators take their charge,
    // with the dac set by d; the dac is crossed on side n, so it is +-(vrefp - vrefn) differential
    always @(negedge clk) if (en) begin
        real vdac, settled1, settled2, noise, sign_new, k_old, k_new;
        run1 <= 1'b1;
        run3 <= run2;
        sign_new = sign;
        if (run3) sign_new = chop ? -sign : 1.0;
        if (run4) begin
            run5 <= 1'b1;
            vdac = d ? vrefp - vrefn : vrefn - vrefp;
            noise = sigma_ktc * gaussian(0) + sigma_band * gaussian(1) + sigma_fold * gaussian(2);
            k_old = sign * (offset1 + flicker);
            flicker = flicker_pole * flicker + sigma_flicker * gaussian(3);
            k_new = sign_new * (offset1 + flicker);
            if (noise_handle != 0) $fwrite(noise_handle, "%.9e %.9e\n", noise, k_new);
            sampled_vid = vid + noise;
            sampled_y1 = y1;
            settled1 = integrate(1, y1, a1, a1 * (sampled_vid - vdac), k_old, k_new);
            settled2 = integrate(2, y2, a2 + b2, a2 * sampled_y1 - b2 * vdac, 0.0, 0.0);
            y1 <= settled1 - settle1 * (settled1 - y1);
            y2 <= settled2 - settle2 * (settled2 - y2);
        end
        sign <= sign_new;
    end

endmodule
