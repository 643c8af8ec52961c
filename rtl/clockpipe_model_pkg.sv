// ----------------------------------------------------------------------------
// clockpipe_model_pkg.sv  stage equations and parameters of the pipeline model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

package clockpipe_model_pkg;

    localparam int  STAGES       = 6;
    localparam int  CODES        = 256;
    localparam int  STAGE_FIELDS = 7;
    localparam int  KEYS         = 3 + STAGES * STAGE_FIELDS + 3;
    localparam real VREF         = 0.8;

    // ------------------------------------------------------------------------
    // stage equations
    // ------------------------------------------------------------------------

    // The equations are macros as well as functions, so that the threshold
    // sweep can run them inline. Each function call costs Icarus about a
    // microsecond, and the sweep makes half a million conversions.
    `define CLOCKPIPE_HIGH(seen, vref, threshold) \
        ((seen) > (vref) / 4.0 + (threshold))
    `define CLOCKPIPE_LOW(seen, vref, threshold) \
        ((seen) > -(vref) / 4.0 + (threshold))
    `define CLOCKPIPE_RESIDUE(vin, d, vref, ratio, parasitic, gain, settle, offset) \
        ((1.0 - (settle)) * ((1.0 + (ratio)) * (vin) - (d) * (ratio) * (vref)) \
         / (1.0 + (1.0 + (ratio) + (parasitic)) / (gain)) + (offset))
    `define CLOCKPIPE_FLASH(vin, vref, low, mid, high) \
        {(vin) > (vref) / 2.0 + (high), (vin) > (mid), (vin) > -(vref) / 2.0 + (low)}

    // 1.5-bit decision as {h, l}
    function automatic logic [1:0] stage_decision(real seen, real vref,
                                                  real threshold_high,
                                                  real threshold_low);
        return {`CLOCKPIPE_HIGH(seen, vref, threshold_high),
                `CLOCKPIPE_LOW(seen, vref, threshold_low)};
    endfunction

    function automatic int stage_d(logic [1:0] decision);
        return int'(decision[1]) + int'(decision[0]) - 1;
    endfunction

    function automatic real stage_residue(real vin, int d, real vref,
                                          real ratio, real parasitic,
                                          real gain, real settle,
                                          real offset);
        return `CLOCKPIPE_RESIDUE(vin, d, vref, ratio, parasitic, gain, settle, offset);
    endfunction

    // flash thermometer, bit 0 at -vref/2
    function automatic logic [2:0] flash_decision(real vin, real vref,
                                                  real threshold_low,
                                                  real threshold_mid,
                                                  real threshold_high);
        return `CLOCKPIPE_FLASH(vin, vref, threshold_low, threshold_mid, threshold_high);
    endfunction

    function automatic int ideal_code(real vin, real vref);
        real scaled;
        scaled = $floor(128.0 * (vin / vref + 1.0));
        if (scaled < 0.0)   return 0;
        if (scaled > 255.0) return CODES - 1;
        return int'(scaled);
    endfunction

    // distance from vin to the nearest code edge of the ideal quantiser
    function automatic real edge_distance(real vin, real vref);
        real position;
        position = 128.0 * (vin / vref + 1.0);
        return (position - $floor(position + 0.5)) * vref / 128.0;
    endfunction

    // ------------------------------------------------------------------------
    // number tokens
    // ------------------------------------------------------------------------

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with a digit in the mantissa
    function automatic bit is_number(string text);
        int  i;
        int  digits;
        i = 0;
        digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // text before a '#'
    function automatic string strip_comment(string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") begin
                if (i == 0) return "";
                return line.substr(0, i - 1);
            end
        end
        return line;
    endfunction

    // ------------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------------

    // One parameter set per simulation. It is held here rather than in a
    // class because Icarus 13 keeps a single element for an unpacked array
    // property of a class.
    real vref          = VREF;
    real noise_rms     = 0.0;
    real aperture_skew = 0.0;
    real stage_ratio          [STAGES];
    real stage_parasitic      [STAGES];
    real stage_gain           [STAGES];
    real stage_settle         [STAGES];
    real stage_offset         [STAGES];
    real stage_threshold_high [STAGES];
    real stage_threshold_low  [STAGES];
    real flash_threshold_low  = 0.0;
    real flash_threshold_mid  = 0.0;
    real flash_threshold_high = 0.0;

    // largest |residue| of the last model_convert call
    real peak_residue = 0.0;

    function automatic void set_ideal_params();
        vref          = VREF;
        noise_rms     = 0.0;
        aperture_skew = 0.0;
        for (int k = 0; k < STAGES; k++) begin
            stage_ratio[k]          = 1.0;
            stage_parasitic[k]      = 0.0;
            stage_gain[k]           = 1e12;
            stage_settle[k]         = 0.0;
            stage_offset[k]         = 0.0;
            stage_threshold_high[k] = 0.0;
            stage_threshold_low[k]  = 0.0;
        end
        flash_threshold_low  = 0.0;
        flash_threshold_mid  = 0.0;
        flash_threshold_high = 0.0;
    endfunction

    // key order: vref, noise_rms, aperture_skew, stage1..6 fields, flash
    function automatic string key_name(int index);
        string field;
        case ((index - 3) % STAGE_FIELDS)
            0:       field = "ratio";
            1:       field = "parasitic";
            2:       field = "gain";
            3:       field = "settle";
            4:       field = "offset";
            5:       field = "threshold_high";
            default: field = "threshold_low";
        endcase
        case (index)
            0:        return "vref";
            1:        return "noise_rms";
            2:        return "aperture_skew";
            KEYS - 3: return "flash.threshold_low";
            KEYS - 2: return "flash.threshold_mid";
            KEYS - 1: return "flash.threshold_high";
            default:  return $sformatf("stage%0d.%s", (index - 3) / STAGE_FIELDS + 1, field);
        endcase
    endfunction

    function automatic int key_index(string key);
        for (int i = 0; i < KEYS; i++)
            if (key == key_name(i)) return i;
        return -1;
    endfunction

    function automatic void set_value(int index, real value);
        int stage;
        stage = (index - 3) / STAGE_FIELDS;
        case (index)
            0:        vref                 = value;
            1:        noise_rms            = value;
            2:        aperture_skew        = value;
            KEYS - 3: flash_threshold_low  = value;
            KEYS - 2: flash_threshold_mid  = value;
            KEYS - 1: flash_threshold_high = value;
            default:
                case ((index - 3) % STAGE_FIELDS)
                    0: stage_ratio[stage]          = value;
                    1: stage_parasitic[stage]      = value;
                    2: stage_gain[stage]           = value;
                    3: stage_settle[stage]         = value;
                    4: stage_offset[stage]         = value;
                    5: stage_threshold_high[stage] = value;
                    6: stage_threshold_low[stage]  = value;
                endcase
        endcase
    endfunction

    // Every key must appear exactly once, and any other line stops the run.
    function automatic void read_params(string path);
        int    fd;
        int    number;
        int    fields;
        int    index;
        bit    seen [KEYS];
        string line;
        string key;
        string text;
        string extra;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
        for (int i = 0; i < KEYS; i++) seen[i] = 0;
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            key   = "";
            text  = "";
            extra = "";
            fields = $sscanf(strip_comment(line), "%s %s %s", key, text, extra);
            if (fields <= 0) continue;
            if (fields != 2 || !is_number(text))
                $fatal(1, "model parameters: %s line %0d not read: %s", path, number, line);
            index = key_index(key);
            if (index < 0)
                $fatal(1, "model parameters: %s line %0d has unknown key %s", path, number, key);
            if (seen[index])
                $fatal(1, "model parameters: %s line %0d repeats key %s", path, number, key);
            void'($sscanf(text, "%f", value));
            set_value(index, value);
            seen[index] = 1;
        end
        $fclose(fd);
        for (int i = 0; i < KEYS; i++)
            if (!seen[i]) $fatal(1, "model parameters: %s has no key %s", path, key_name(i));
        if (vref <= 0.0) $fatal(1, "model parameters: %s gives vref %g", path, vref);
        for (int k = 0; k < STAGES; k++)
            if (stage_gain[k] <= 0.0)
                $fatal(1, "model parameters: %s gives stage%0d.gain %g", path, k + 1, stage_gain[k]);
    endfunction

    function automatic void read_params_plusarg();
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model parameters: no +model_params=PATH");
        read_params(path);
    endfunction

    // ------------------------------------------------------------------------
    // stages of the parameter set, 0 for stage 1
    // ------------------------------------------------------------------------

    function automatic logic [1:0] model_decision(int stage, real seen);
        return stage_decision(seen, vref, stage_threshold_high[stage], stage_threshold_low[stage]);
    endfunction

    function automatic real model_residue(int stage, real vin, int d);
        return stage_residue(vin, d, vref, stage_ratio[stage], stage_parasitic[stage],
                             stage_gain[stage], stage_settle[stage], stage_offset[stage]);
    endfunction

    function automatic logic [2:0] model_flash(real vin);
        return flash_decision(vin, vref, flash_threshold_low,
                              flash_threshold_mid, flash_threshold_high);
    endfunction

    // One sample through every stage, without noise or clocking. The word
    // is the correction sum of the stage and flash codes.
    function automatic int model_convert(real vin, real slope);
        logic [2:0] thermometer;
        real stage_input;
        real seen;
        real size;
        int  word;
        int  d;

        stage_input  = vin;
        seen         = vin + aperture_skew * slope;
        word         = 0;
        peak_residue = 0.0;
        for (int k = 0; k < STAGES; k++) begin
            d = `CLOCKPIPE_HIGH(seen, vref, stage_threshold_high[k])
              + `CLOCKPIPE_LOW(seen, vref, stage_threshold_low[k]) - 1;
            word = 2 * word + d + 1;
            stage_input = `CLOCKPIPE_RESIDUE(stage_input, d, vref, stage_ratio[k],
                                             stage_parasitic[k], stage_gain[k],
                                             stage_settle[k], stage_offset[k]);
            seen = stage_input;
            size = stage_input < 0.0 ? -stage_input : stage_input;
            if (size > peak_residue) peak_residue = size;
        end
        thermometer = `CLOCKPIPE_FLASH(stage_input, vref, flash_threshold_low,
                                       flash_threshold_mid, flash_threshold_high);
        return 2 * word + thermometer[2] + thermometer[1] + thermometer[0];
    endfunction

    // ------------------------------------------------------------------------
    // seeded normal source
    // ------------------------------------------------------------------------

    // splitmix64 for the uniform draws and Box-Muller for the normal ones, so
    // that a seed gives the same sequence on every simulator
    class normal_source;

        logic [63:0] state;

        function new(int seed);
            state = 64'(seed);
        endfunction

        function real uniform();
            logic [63:0] z;
            state = state + 64'h9e3779b97f4a7c15;
            z = state;
            z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
            z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
            z = z ^ (z >> 31);
            return (z[63:11] + 0.5) / 9007199254740992.0;
        endfunction

        function real normal();
            real radius;
            real angle;
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle  = 6.283185307179586 * uniform();
            return radius * $cos(angle);
        endfunction

    endclass

endpackage
