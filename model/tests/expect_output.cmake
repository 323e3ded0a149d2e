# Runs TOOL with ARGS (a ;-list) and fails unless it exits 0 and its output matches EXPECTED.
# A PASS_REGULAR_EXPRESSION alone would let a tool that prints the right lines and then fails pass.
foreach(name TOOL ARGS EXPECTED)
  if(NOT DEFINED ${name})
    message(FATAL_ERROR "expect_output.cmake needs -D${name}=...")
  endif()
endforeach()

execute_process(
  COMMAND ${TOOL} ${ARGS}
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)

if(NOT status STREQUAL "0")
  message(FATAL_ERROR "${TOOL} exited with ${status}\n${output}${errors}")
endif()
if(NOT output MATCHES "${EXPECTED}")
  message(FATAL_ERROR "output does not match '${EXPECTED}':\n${output}")
endif()
message(STATUS "exit 0, output matches")
