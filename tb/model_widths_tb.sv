// ----------------------------------------------------------------------------
// model_widths_tb.sv  exact code widths of the static transfer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_widths_tb;

    import clockpipe_model_pkg::*;

    localparam int  COLUMNS   = 4 * STAGES + 3;
    localparam int  FLASH     = STAGES;
    localparam int  STACK     = 64;
    localparam real RESOLVED  = 1e-9;
    localparam int  HALVINGS  = 64;
    localparam real SUM_LIMIT = 1e-9;

    int  column_key [COLUMNS];
    real widths     [CODES];

    // work stack, one interval of held decisions an entry
    real stack_low       [STACK];
    real stack_high      [STACK];
    real stack_seen_low  [STACK];
    real stack_seen_high [STACK];
    int  stack_level     [STACK];
    int  stack_word      [STACK];
    int  stack_choice    [STACK * STAGES];
    int  depth;

    // decisions held for the interval being split
    int  chosen [STAGES];

    // statistics of the run
    int  steps     = 0;
    int  halvings  = 0;

    // ------------------------------------------------------------------------
    // set columns
    // ------------------------------------------------------------------------

    function automatic string column_name(int column);
        string field;
        case (column / STAGES)
            0:       field = "ratio";
            1:       field = "offset";
            2:       field = "threshold_high";
            default: field = "threshold_low";
        endcase
        case (column)
            4 * STAGES:     return "flash.threshold_low";
            4 * STAGES + 1: return "flash.threshold_mid";
            4 * STAGES + 2: return "flash.threshold_high";
            default:        return $sformatf("stage%0d.%s", column % STAGES + 1, field);
        endcase
    endfunction

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" ||
               character == "\r" || character == "\f" || character == "\v";
    endfunction

    // A set line gives every column or stops the run, and a line holding
    // only a comment returns 0. The words are split by hand because Icarus's
    // $sscanf cannot write into an array of strings.
    function automatic bit read_set(string path, int number, string line);
        string text;
        string words [COLUMNS];
        int    count;
        int    start;
        real   value;

        text  = strip_comment(line);
        count = 0;
        start = -1;
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len() && !is_space(text[i])) begin
                if (start < 0) start = i;
            end else if (start >= 0) begin
                if (count < COLUMNS) words[count] = text.substr(start, i - 1);
                count++;
                start = -1;
            end
        end
        if (count == 0) return 0;
        if (count != COLUMNS)
            $fatal(1, "model_widths_tb: %s line %0d holds %0d values, not %0d",
                   path, number, count, COLUMNS);
        for (int c = 0; c < COLUMNS; c++)
            if (!is_number(words[c]))
                $fatal(1, "model_widths_tb: %s line %0d value %0d is not a number: %s",
                       path, number, c + 1, words[c]);
        for (int c = 0; c < COLUMNS; c++) begin
            text = words[c];
            void'($sscanf(text, "%f", value));
            set_value(column_key[c], value);
        end
        return 1;
    endfunction

    // ------------------------------------------------------------------------
    // stage inputs and decisions
    // ------------------------------------------------------------------------

    // The package macros are used inline, as in model_convert, so that every
    // value here is the one the model computes, bit for bit.
    function automatic real level_input(int level, real vin);
        real seen;
        seen = vin;
        for (int k = 0; k < level; k++)
            seen = `CLOCKPIPE_RESIDUE(seen, chosen[k], vref, stage_ratio[k], stage_parasitic[k],
                                      stage_gain[k], stage_settle[k], stage_offset[k]);
        return seen;
    endfunction

    // d of a stage, or the thermometer sum of the flash
    function automatic int level_value(int level, real seen);
        logic [2:0] thermometer;
        if (level < FLASH)
            return `CLOCKPIPE_HIGH(seen, vref, stage_threshold_high[level])
                 + `CLOCKPIPE_LOW(seen, vref, stage_threshold_low[level]) - 1;
        thermometer = `CLOCKPIPE_FLASH(seen, vref, flash_threshold_low,
                                       flash_threshold_mid, flash_threshold_high);
        return thermometer[0] + thermometer[1] + thermometer[2];
    endfunction

    function automatic real level_residue(int level, real seen, int d);
        return `CLOCKPIPE_RESIDUE(seen, d, vref, stage_ratio[level], stage_parasitic[level],
                                  stage_gain[level], stage_settle[level], stage_offset[level]);
    endfunction

    // Lowest comparator trip of a level in [seen_low, seen_high), or
    // seen_high when there is none. It only seeds the search, so a change of
    // the decision equations costs time here and never accuracy.
    function automatic real first_trip(int level, real seen_low, real seen_high);
        real trips [3];
        real trip;
        int  count;
        if (level < FLASH) begin
            trips[0] = vref / 4.0 + stage_threshold_high[level];
            trips[1] = -vref / 4.0 + stage_threshold_low[level];
            count    = 2;
        end else begin
            trips[0] = vref / 2.0 + flash_threshold_high;
            trips[1] = flash_threshold_mid;
            trips[2] = -vref / 2.0 + flash_threshold_low;
            count    = 3;
        end
        trip = seen_high;
        for (int i = 0; i < count; i++)
            if (trips[i] >= seen_low && trips[i] < trip) trip = trips[i];
        return trip;
    endfunction

    // ------------------------------------------------------------------------
    // work stack
    // ------------------------------------------------------------------------

    task automatic push(input real low, input real high, input real seen_low, input real seen_high,
                        input int level, input int word);
        if (depth == STACK) $fatal(1, "model_widths_tb: work stack of %0d entries overflows", STACK);
        stack_low[depth]       = low;
        stack_high[depth]      = high;
        stack_seen_low[depth]  = seen_low;
        stack_seen_high[depth] = seen_high;
        stack_level[depth]     = level;
        stack_word[depth]      = word;
        for (int k = 0; k < STAGES; k++) stack_choice[depth * STAGES + k] = chosen[k];
        depth++;
    endtask

    // ------------------------------------------------------------------------
    // first step of a decision
    // ------------------------------------------------------------------------

    // One probe of the bracket [below, above], in which the decision leaves
    // value_low. A probe outside the bracket is ignored.
    task automatic probe(input int set, input int level, input int value_low, input real point,
                         inout real below, inout real seen_below,
                         inout real above, inout real seen_above);
        real seen;
        if (!(point > below && point < above)) return;
        seen = level_input(level, point);
        if (seen < seen_below || seen > seen_above)
            $fatal(1, "model_widths_tb: set %0d, stage %0d input falls near %.12e V",
                   set, level + 1, point);
        if (level_value(level, seen) == value_low) begin
            below      = point;
            seen_below = seen;
        end else begin
            above      = point;
            seen_above = seen;
        end
    endtask

    // The stage input is a rising line of vin while the earlier decisions are
    // held, so the step is first looked for where that line meets the lowest
    // trip, and two probes a quarter of the resolution either side of it
    // confirm it. Bisection closes any bracket the probes leave wider than
    // the resolution.
    task automatic find_step(input int set, input int level, input int value_low,
                             inout real below, inout real seen_below,
                             inout real above, inout real seen_above);
        real trip;
        real guess;
        real middle;
        int  count;

        steps++;
        trip = first_trip(level, seen_below, seen_above);
        if (trip < seen_above) begin
            guess = below + (trip - seen_below) / (seen_above - seen_below) * (above - below);
            probe(set, level, value_low, guess - 0.25 * RESOLVED, below, seen_below, above, seen_above);
            probe(set, level, value_low, guess + 0.25 * RESOLVED, below, seen_below, above, seen_above);
        end

        count = 0;
        while (above - below > RESOLVED) begin
            middle = below + 0.5 * (above - below);
            if (middle <= below || middle >= above) break;
            if (++count > HALVINGS)
                $fatal(1, "model_widths_tb: set %0d, stage %0d step not resolved", set, level + 1);
            halvings++;
            probe(set, level, value_low, middle, below, seen_below, above, seen_above);
        end
    endtask

    // ------------------------------------------------------------------------
    // partition of [low, high]
    // ------------------------------------------------------------------------

    // Each interval taken from the stack is split at the first step of its
    // level's decision, and the part below goes one level deeper with that
    // decision held. A step is placed at the upper end of its final bracket.
    task automatic partition(input real low, input real high, input int set);
        real lower;
        real upper;
        real seen_lower;
        real seen_upper;
        real below;
        real seen_below;
        real above;
        real seen_above;
        int  value_lower;
        int  value_upper;
        int  level;
        int  word;

        for (int c = 0; c < CODES; c++) widths[c] = 0.0;
        for (int k = 0; k < STAGES; k++) chosen[k] = 0;
        depth = 0;
        push(low, high, low, high, 0, 0);

        while (depth > 0) begin
            depth--;
            lower      = stack_low[depth];
            upper      = stack_high[depth];
            seen_lower = stack_seen_low[depth];
            seen_upper = stack_seen_high[depth];
            level      = stack_level[depth];
            word       = stack_word[depth];
            for (int k = 0; k < STAGES; k++) chosen[k] = stack_choice[depth * STAGES + k];

            if (seen_upper < seen_lower)
                $fatal(1, "model_widths_tb: set %0d, stage %0d input falls from %g to %g V between %.12e and %.12e V",
                       set, level + 1, seen_lower, seen_upper, lower, upper);
            value_lower = level_value(level, seen_lower);
            value_upper = level_value(level, seen_upper);
            if (value_upper < value_lower)
                $fatal(1, "model_widths_tb: set %0d, stage %0d decision falls between %.12e and %.12e V",
                       set, level + 1, lower, upper);

            // split at the first step
            if (value_upper != value_lower) begin
                below      = lower;
                seen_below = seen_lower;
                above      = upper;
                seen_above = seen_upper;
                find_step(set, level, value_lower, below, seen_below, above, seen_above);
                push(above, upper, seen_above, seen_upper, level, word);
                upper      = above;
                seen_upper = seen_above;
            end

            // one code, or the next level with this decision held
            if (level == FLASH) begin
                widths[2 * word + value_lower] += upper - lower;
            end else begin
                chosen[level] = value_lower;
                push(lower, upper,
                     level_residue(level, seen_lower, value_lower),
                     level_residue(level, seen_upper, value_lower),
                     level + 1, 2 * word + value_lower + 1);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // sets
    // ------------------------------------------------------------------------

    initial begin
        string sets_path;
        string widths_path;
        string line;
        int    sets_file;
        int    widths_file;
        int    number;
        int    count;
        real   low;
        real   high;
        real   total;

        set_ideal_params();
        read_params_plusarg();
        if (!$value$plusargs("sets=%s", sets_path))     $fatal(1, "model_widths_tb: no +sets=PATH");
        if (!$value$plusargs("widths=%s", widths_path)) $fatal(1, "model_widths_tb: no +widths=PATH");
        if (!$value$plusargs("low=%f", low))            $fatal(1, "model_widths_tb: no +low=VOLTS");
        if (!$value$plusargs("high=%f", high))          $fatal(1, "model_widths_tb: no +high=VOLTS");
        if (!(low < high)) $fatal(1, "model_widths_tb: low %g V is not below high %g V", low, high);

        for (int c = 0; c < COLUMNS; c++) begin
            column_key[c] = key_index(column_name(c));
            if (column_key[c] < 0) $fatal(1, "model_widths_tb: no parameter %s", column_name(c));
        end

        sets_file = $fopen(sets_path, "r");
        if (sets_file == 0) $fatal(1, "model_widths_tb: cannot open %s", sets_path);
        widths_file = $fopen(widths_path, "w");
        if (widths_file == 0) $fatal(1, "model_widths_tb: cannot write %s", widths_path);

        // one line of widths a set
        number = 0;
        count  = 0;
        while ($fgets(line, sets_file)) begin
            number++;
            if (!read_set(sets_path, number, line)) continue;
            count++;
            partition(low, high, count);
            total = 0.0;
            for (int c = 0; c < CODES; c++) begin
                total += widths[c];
                if (c > 0) $fwrite(widths_file, " ");
                $fwrite(widths_file, "%.12e", widths[c]);
            end
            $fwrite(widths_file, "\n");
            if (total - (high - low) > SUM_LIMIT || (high - low) - total > SUM_LIMIT)
                $fatal(1, "model_widths_tb: set %0d widths add up to %.12e V, not %.12e V",
                       count, total, high - low);
        end
        $fclose(sets_file);
        $fclose(widths_file);
        if (count == 0) $fatal(1, "model_widths_tb: %s holds no set", sets_path);
        $display("model_widths_tb: %0d sets written to %s, %0d steps, %0d halvings",
                 count, widths_path, steps, halvings);
        $finish;
    end

endmodule
