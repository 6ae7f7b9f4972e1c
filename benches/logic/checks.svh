// Checks shared by the counter's testbenches

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s (at %0.1f ns)", what, $realtime);
        end
    endtask

    // Draw from the bench's own fixed seed
    function real uniform();
        return $dist_uniform(seed, 0, 999999) / 1.0e6;
    endfunction

    task automatic time_out(input real limit_ns);
        #(limit_ns);
        failures = failures + 1;
        $display("FAIL time-out at %0.1f ns", $realtime);
        $display("result: checks = %0d failures = %0d unknown_outputs = %0d", checks, failures, unknown_outputs);
        $finish;
    endtask
