// ----------------------------------------------------------------------------
// model_residue_tb.sv  stage-1 residue of the model at forced decisions
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_residue_tb;

    import clockpipe_model_pkg::*;

    initial begin
        string input_path;
        string output_path;
        string line;
        string first;
        string second;
        string extra;
        int    input_file;
        int    output_file;
        int    number;
        int    fields;
        int    count;
        int    d;
        real   value;

        set_ideal_params();
        read_params_plusarg();
        if (!$value$plusargs("inputs=%s", input_path))
            $fatal(1, "model_residue_tb: no +inputs=PATH");
        if (!$value$plusargs("residues=%s", output_path))
            $fatal(1, "model_residue_tb: no +residues=PATH");
        input_file = $fopen(input_path, "r");
        if (input_file == 0) $fatal(1, "model_residue_tb: cannot open %s", input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "model_residue_tb: cannot write %s", output_path);

        // one line "vin D residue" per input line "vin D"
        number = 0;
        count  = 0;
        while ($fgets(line, input_file)) begin
            number++;
            first  = "";
            second = "";
            extra  = "";
            fields = $sscanf(strip_comment(line), "%s %s %s", first, second, extra);
            if (fields <= 0) continue;
            if (fields != 2 || !is_number(first) ||
                !(second == "-1" || second == "0" || second == "1" || second == "+1"))
                $fatal(1, "model_residue_tb: %s line %0d not read: %s", input_path, number, line);
            void'($sscanf(first, "%f", value));
            d = second == "-1" ? -1 : second == "0" ? 0 : 1;
            $fdisplay(output_file, "%.12e %0d %.12e", value, d, model_residue(0, value, d));
            count++;
        end
        $fclose(input_file);
        $fclose(output_file);
        if (count == 0) $fatal(1, "model_residue_tb: %s holds no input", input_path);
        $display("model_residue_tb: %0d residues written to %s", count, output_path);
        $finish;
    end

endmodule
