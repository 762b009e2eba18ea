* fendram retention

* slice and its stimulus
.include ../ip/fendram_array.spice
.include ../ip/fendram_bitline.spice
.include ../ip/fendram_sense.spice
.include slice.inc
.include stim/retention.sp

.param vdd=1.98
.csparam supply={vdd}
* Lower gmin, because the default would leak more across a junction than the junction itself.
.option gmin=1e-15

.control
set num_threads=1
* save the measured nodes
save v(q0) v(q1) v(sae) v(t_rbl0) v(b_rbl0) v(t_rbl1) v(b_rbl1)
* The waits may take steps of up to 500 ns, while the PWL breakpoints keep the active cycles
* fine. A 50 ns limit gave the same splits within 0.1 mV at ff.
tran 0.1n $&t_stop 0 500n

* Write traffic is not simulated, because a trimmed refresh interval of it (20 us at least) is
* 1,000 write cycles, about ten times the run time of the quiet waits and their reads.

* check each read against the bits stored
let threshold = supply / 2
foreach wait quiet10 quiet40 aged10
  let wrong_$wait = 0
  let read_$wait = 0
  let split_$wait = 1e9
  * Counts start at 0, so a missing schedule stops the run below. Parts that a wait does not
  * read are scheduled with a count of 0.
  let expected_blocks = 0
  let expected_blocks = blocks_$wait
  let found_blocks = 0
  foreach part top_zero bottom_one top_one bottom_zero
    set block = {$wait}_{$part}
    let count = 0
    let count = count_$block
    if count > 0
      let found_blocks = found_blocks + 1
      let first = first_$block
      let top = top_$block
      let stored = bit_$block
      let columns = columns_$block
      let wrong = 0
      let read = 0
      let block_split = 1e9
      let index = 0
      while index < count
        let cycle = first + index * period
        let early = cycle - period / 4
        let sample = cycle + period / 2

        * find sense enable in this cycle
        * Each meas starts from an impossible value, because a failed meas keeps the one before.
        let sense_time = -1
        meas tran sense_time when v(sae)=$&threshold rise=1 td=$&early > /dev/null
        if sense_time < early
          echo "error: no sense enable in the read at $&cycle s of $block"
          quit 1
        end
        if sense_time > cycle + period / 4
          echo "error: sense enable late in the read at $&cycle s of $block"
          quit 1
        end

        foreach column 0 1
          let column_index = $column
          if column_index < columns
            * sample both bitlines at SAE
            let top_level = 1e3
            let bottom_level = 1e3
            meas tran top_level find v(t_rbl$column) when v(sae)=$&threshold rise=1 td=$&early > /dev/null
            meas tran bottom_level find v(b_rbl$column) when v(sae)=$&threshold rise=1 td=$&early > /dev/null
            if top_level > 100
              echo "error: no top bitline level in column $column at $&cycle s of $block"
              quit 1
            end
            if bottom_level > 100
              echo "error: no bottom bitline level in column $column at $&cycle s of $block"
              quit 1
            end

            * score the split toward the stored bit
            let expected = stored
            if column_index > 0
              let expected = 1 - stored
            end
            if top
              let data = top_level
              let reference = bottom_level
            else
              let data = bottom_level
              let reference = top_level
            end
            if expected
              let split = (reference - data) * 1000
            else
              let split = (data - reference) * 1000
            end
            if split < block_split
              let block_split = split
            end

            * sample the held Q
            let level = 1e3
            meas tran level find v(q$column) at=$&sample > /dev/null
            if level > 100
              echo "error: no Q$column sample at $&sample s of $block"
              quit 1
            end
            * score the held Q
            if level < 0.2 * supply
              let read = read + 1
              if expected
                let wrong = wrong + 1
              end
            else
              if level > 0.8 * supply
                let read = read + 1
                if expected eq 0
                  let wrong = wrong + 1
                end
              else
                echo "Q$column undecided at $&level V in the read at $&cycle s of $block"
                let wrong = wrong + 1
              end
            end
          end
        end
        let index = index + 1
      end
      echo "$block: $&read reads, $&wrong wrong, split $&block_split mV at least"

      * add the block to its wait
      let wrong_$wait = wrong_$wait + wrong
      let read_$wait = read_$wait + read
      if block_split < split_$wait
        let split_$wait = block_split
      end
    end
  end
  * check the block counts
  if expected_blocks < 1
    echo "error: no blocks scheduled for $wait"
    quit 1
  end
  if found_blocks ne expected_blocks
    echo "error: $&found_blocks of $&expected_blocks blocks of $wait found"
    quit 1
  end
end

* print the figures
let errors = wrong_quiet10
let bits_read = read_quiet10
let errors_40us = wrong_quiet40
let worst_split_mv = split_quiet10
let worst_split_40us_mv = split_quiet40
let errors_aged = wrong_aged10
let bits_read_aged = read_aged10
let worst_split_aged_mv = split_aged10
echo "errors = $&errors"
echo "bits_read = $&bits_read"
echo "errors_40us = $&errors_40us"
echo "worst_split_mv = $&worst_split_mv"
echo "worst_split_40us_mv = $&worst_split_40us_mv"
echo "errors_aged = $&errors_aged"
echo "bits_read_aged = $&bits_read_aged"
echo "worst_split_aged_mv = $&worst_split_aged_mv"
.endc

.end
