// Squared sine source
`timescale 1ns / 1ps

module sine_source (
    output logic sq
);

    int generation = 0;

    initial sq = 1'b0;

    // Edges of one wave setting, dropped once a newer setting exists
    task automatic wave(input int id, input real frequency_hz, input real phase_turns,
                        input real jitter_ns, input int seed);
        real period_ns;
        real origin_ns;
        real ideal_ns;
        real edge_ns;
        real wait_ns;
        int k;
        int state;
        logic level;

        period_ns = 1.0e9 / frequency_hz;
        origin_ns = $realtime;
        state = seed;

        // Set the level of the sine at its start phase
        level = (phase_turns > 0.0) && (phase_turns < 0.5);
        sq = level;

        // Place each edge at a zero crossing, moved by Gaussian jitter
        for (k = 0; ; k++) begin
            if (phase_turns < 0.5) ideal_ns = (0.5 - phase_turns + 0.5 * k) * period_ns;
            else                   ideal_ns = (1.0 - phase_turns + 0.5 * k) * period_ns;
            edge_ns = origin_ns + ideal_ns;
            if (jitter_ns > 0.0)
                edge_ns = edge_ns + $dist_normal(state, 0, $rtoi(jitter_ns * 1000.0)) / 1000.0;
            wait_ns = edge_ns - $realtime;
            if (wait_ns > 0.0) #(wait_ns);
            if (id != generation) return;
            level = ~level;
            sq = level;
        end
    endtask

    // Start a sine of the given frequency, start phase (turns) and rms jitter
    task automatic play(input real frequency_hz, input real phase_turns, input real jitter_ns,
                        input int seed);
        int id;
        generation = generation + 1;
        id = generation;
        fork
            wave(id, frequency_hz, phase_turns, jitter_ns, seed);
        join_none
    endtask

    // Stop the sine and hold sq at a level
    task automatic hold(input logic level);
        generation = generation + 1;
        sq = level;
    endtask

endmodule
